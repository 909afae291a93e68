Limba step_bias loop gain, broken at the replica's gate, with the shunts' gates as its load in low gain
.param idd_min=50u
.csparam idd_min={idd_min}
.csparam vdd_level={vdd}

* step_bias_open is step_bias with the replica's gate on its own port rg, written by tb/loop.tcl
.include step_bias_open.spice

* the drivers and shunts of cg_stage and cas_stage in low gain: lo at vdd passes sg to
* the gates. d1 and x sit on vdd through the coils, o2 about 0.1 V below it.
.subckt shunt_gates sg vdd vss lo o2
xmdp_cg gate_cg lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmdn_cg gate_cg lo sg vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmsd1 vdd gate_cg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1
xmsx vdd gate_cg vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xmdp_cas gate_cas lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmdn_cas gate_cas lo sg vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmso2 o2 gate_cas vdd vdd sg13_lv_pmos w=70.4u l=0.13u ng=22 m=1
.ends shunt_gates

vsup vdd 0 dc {vdd}

* reference from bias_ref, its other outputs parked on vdd
xbias vdd vdd vdd vdd ib_sg vdd 0 bias_ref
vref ib_sg ib 0
vcell vdd vdd_cell 0
xdut sg rg ib vdd_cell 0 step_bias_open
xgates sg vdd 0 vdd o2 shunt_gates
vo2 o2 0 dc {vdd - 0.1}

* the break: closed at DC through the inductor, driven from the source above 10 Hz
lbreak sg rg 1e9
cbreak inject rg 1
vinject inject 0 dc 0 ac 1

.control
op
let idd_ua = (i(vcell) + i(vref))*1e6
let sg_v = v(sg)
let idd_op = i(vcell)

if idd_op >= idd_min and sg_v > -0.05 and sg_v < vdd_level
  ac dec 20 10 1e9
  let sg_v = op1.sg_v
  let idd_ua = op1.idd_ua
  let loop = -v(sg)/v(rg)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  let f = real(frequency)
  let points = length(f)
  let loop_gain_db = db(loop[0])
  let drive = mag(v(rg)[0])
  let phase_dc = phase[0]

  * the last crossing of unity from above, interpolated on log scales
  let crossing = -1
  let k = 0
  while k < points - 1
    if gain[k] >= 1 and gain[k+1] < 1
      let crossing = k
    end
    let k = k + 1
  end

  if points = 161 and abs(drive - 1) < 0.01 and abs(phase_dc) < 90 and gain[points-1] < 1
    echo "loop_gain_db = $&loop_gain_db"
    echo "sg_v = $&sg_v"
    echo "idd_ua = $&idd_ua"
    if crossing >= 0
      let c = crossing
      let part = ln(gain[c])/(ln(gain[c]) - ln(gain[c+1]))
      let unity_gain_mhz = exp(ln(f[c]) + part*(ln(f[c+1]) - ln(f[c])))*1e-6
      let phase_margin_deg = 180 + phase[c] + part*(phase[c+1] - phase[c])
      echo "unity_gain_mhz = $&unity_gain_mhz"
      echo "phase_margin_deg = $&phase_margin_deg"
    else
      * A loop resting at its floor keeps its gain under 1 everywhere and cannot ring.
      * Its margin is printed as 180, the value that the row can judge, and said so.
      echo "note: no crossover, the loop gain stays under 1 at every frequency, phase margin printed as 180"
      echo "phase_margin_deg = 180"
    end
  else
    if abs(phase_dc) >= 90
      echo "note: positive feedback at DC (phase $&phase_dc deg), no figure is printed"
    else
      echo "note: the sweep did not run, the drive is off or the gain is over 1 at 1 GHz, no figure is printed"
    end
  end
else
  echo "note: step_bias draws $&idd_op A with sg at $&sg_v V, its bias is off and no figure is printed"
end
.endc

.end
