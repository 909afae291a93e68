Limba noise figure, 3.1 to 10.6 GHz
.param idd_min=10m
.param rsource=50
.csparam idd_min={idd_min}
.csparam rsource={rsource}
.param lo_high=0
.csparam lo_high={lo_high}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step: lo from a bench source through 1 kohm, high for low gain
vlo lo_drive 0 dc {lo_high*vdd}
rlo lo_drive lo 1k

* supply through the bond wire
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* noiseless source and load
* The 1 uF block keeps the source resistor from pulling rfin off its own bias.
vin source 0 dc 0 ac 1
rsource source port1 {rsource} noisy=0
cblock port1 rfin 1u
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
op
let idd = -i(vsup)
if idd >= idd_min
  noise v(rfout) vin lin 76 3.1e9 10.6e9

  * inoise_spectrum is a density in V/sqrt(Hz), referred to the EMF of vin
  setplot noise1
  let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*rsource)
  let nf_db = 10*log10(factor)
  let nf_max_db = vecmax(nf_db)
  let nf_spread_db = nf_max_db - vecmin(nf_db)
  let nf_3g1_db = nf_db[0]
  let nf_6g_db = nf_db[29]
  let nf_10g6_db = nf_db[75]

  if length(frequency) = 76 and abs(frequency[29] - 6e9) < 1 and length(nf_max_db) = 1
    echo "nf_max_db = $&nf_max_db"
    echo "nf_spread_db = $&nf_spread_db"
    echo "nf_3g1_db = $&nf_3g1_db"
    echo "nf_6g_db = $&nf_6g_db"
    echo "nf_10g6_db = $&nf_10g6_db"
  else
    echo "note: the noise sweep did not run, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
