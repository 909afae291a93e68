Limba S-parameters in low gain, and the step against high gain across the band
.param idd_min=10m
.param block_dc_max=1u
.csparam idd_min={idd_min}
.csparam block_dc_max={block_dc_max}
.csparam lo_high={vdd}

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip 0 lo lna
* gain step: lo from a bench source through 1 kohm, low first for the band in high gain
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k

* supply through the bond wire
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* ports, as in the high-gain bench
vsrc1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
vsrc2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 100f

.control
op
let idd_high = -i(vsup)
let block_dc_high = abs(i(vsrc1))

* high gain over the band, kept for the step
sp lin 76 3.1e9 10.6e9
let s21_high_db = db(S_2_1)

* low gain
alter vlo dc = $&lo_high
op
let idd = -i(vsup)
let lo_level = v(lo)
let block_dc = abs(i(vsrc1))

* rfin's 1 uF block carries no current at a true operating point. The transient that ngspice
* falls back on ends after 10 us, long before the block has charged through port 1's 50 ohm.
let true_op = op1.block_dc_high <= block_dc_max and block_dc <= block_dc_max

if true_op and idd >= idd_min and op1.idd_high >= idd_min and lo_level > 0.9*lo_high

  * stability, 0.1 to 30 GHz
  sp dec 100 0.1e9 30.2e9
  let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
  let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
  let k_min = vecmin(rollett)
  let delta_max = vecmax(delta)
  let points = length(frequency)

  * band, 3.1 to 10.6 GHz
  sp lin 76 3.1e9 10.6e9
  let s21_db = db(S_2_1)
  let s11_db = db(S_1_1)
  let step = sp1.s21_high_db - s21_db
  let step_6g_db = step[29]
  let step_spread_db = vecmax(abs(step - step_6g_db))
  let s21_min_db = vecmin(s21_db)
  let s11_max_db = vecmax(s11_db)
  let s21_3g1_db = s21_db[0]
  let s21_6g_db = s21_db[29]
  let s21_10g6_db = s21_db[75]
  let step_3g1_db = step[0]
  let step_10g6_db = step[75]
  let k_min = sp2.k_min
  let delta_max = sp2.delta_max

  * A failed sweep leaves the previous plot current, so every grid is checked.
  if length(sp1.frequency) = 76 and sp2.points = 249 and length(frequency) = 76 and abs(frequency[29] - 6e9) < 1
    echo "k_min = $&k_min"
    echo "delta_max = $&delta_max"
    echo "s11_max_db = $&s11_max_db"
    echo "s21_min_db = $&s21_min_db"
    echo "step_6g_db = $&step_6g_db"
    echo "step_spread_db = $&step_spread_db"
    echo "step_3g1_db = $&step_3g1_db"
    echo "step_10g6_db = $&step_10g6_db"
    echo "s21_3g1_db = $&s21_3g1_db"
    echo "s21_6g_db = $&s21_6g_db"
    echo "s21_10g6_db = $&s21_10g6_db"
  else
    echo "note: a sweep did not run, no figure is printed"
  end
else
  if true_op
    echo "note: supply current $&idd A or lo at $&lo_level V is off, no figure is printed"
  else
    echo "note: $&op1.block_dc_high A and $&block_dc A through rfin's block, the operating point is a transient's and no figure is printed"
  end
end
.endc

.end
