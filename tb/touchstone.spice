Limba S-parameters and noise parameters for Touchstone, 0.5 to 15 GHz
.param idd_min=10m
.csparam idd_min={idd_min}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k

* supply through the bond wire
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* ports, as in the S-parameter bench
vsrc1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
vsrc2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 100f

* The sp analysis refers its noise to the circuit temperature, which the
* control section can't read directly, so a spare node carries it.
btemp circuit_temp 0 v=temper

.control
op
let idd = -i(vsup)
let kelvin = v(circuit_temp) + 273.15
if idd >= idd_min

  * 100 MHz steps, so 6 GHz is point 55
  sp lin 146 0.5e9 15e9 1
  let points = length(frequency)
  let Rbase = 50
  wrs2p touchstone_s.s2p

  * noise parameters referred to T0 = 290 K, as the noise bench's NF
  let scale = kelvin/290
  let fmin = 1 + (10^(real(NFmin)/10) - 1)*scale
  let rn_norm = real(Rn)*scale/50
  let gopt_mag = mag(SOpt)
  let gopt_deg = 180/pi*ph(SOpt)
  let fmin_db = 10*log10(fmin)
  set wr_singlescale
  set wr_vecnames
  wrdata touchstone_noise.txt fmin_db gopt_mag gopt_deg rn_norm

  * NF with a 50 ohm source, from the parameters alone
  let nf50_db = 10*log10(fmin + 4*rn_norm*gopt_mag^2/mag(1 + SOpt)^2)
  let nf50_6g_db = nf50_db[55]
  let fmin_6g_db = fmin_db[55]
  let gopt_mag_6g = gopt_mag[55]
  let gopt_deg_6g = gopt_deg[55]
  let rn_norm_6g = rn_norm[55]
  let s21_6g_db = db(S_2_1[55])

  if points = 146 and abs(frequency[55] - 6e9) < 1 and length(nf50_6g_db) = 1
    echo "nf50_6g_db = $&nf50_6g_db"
    echo "fmin_6g_db = $&fmin_6g_db"
    echo "gopt_mag_6g = $&gopt_mag_6g"
    echo "gopt_deg_6g = $&gopt_deg_6g"
    echo "rn_norm_6g = $&rn_norm_6g"
    echo "s21_6g_db = $&s21_6g_db"
  else
    echo "note: the sweep did not run, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
