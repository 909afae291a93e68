Limba cg_stage: gain from a 50 ohm source at rfin to x at 6 GHz
.param idd_min=5m
.csparam idd_min={idd_min}

* A row on a drawn block may hold drawn cells only, so bias_ref's outputs are bench sources at
* their typical values (the bias reference notes, port table), and the stage's load on x is the
* drawn cas_stage itself with Ld at its drain.
.include design/ind_q10.spice

xdut rfin d1 x ib_cg vdd 0 lo 0 cg_stage
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
xls rfin 0 ind_q10 l=14.2n
xl1 d1 x ind_q10 l=3.2n
xl2 x vdd ind_q10 l=7.05n
xcas x o2 ldp ib_cas ib_g3 vdd 0 lo 0 cas_stage
xld ldp vdd ind_q10 l=1.15n
iib_cg vdd ib_cg dc 0.164m
iib_cas vdd ib_cas dc 0.407m
iib_g3 vdd ib_g3 dc 34.6u

* supply at the chip's vdd, which supply_decap holds at AC ground in the amplifier
vsup vdd 0 dc {vdd}

* 50 ohm source, DC-blocked so rfin keeps its own bias
vsrc emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port rfin 1u

.control
op
let idd = -i(vsup)
if idd >= idd_min
  ac lin 1 6e9 6e9
  * gain against the available voltage, half the EMF
  let gain = 2*v(x)
  if length(frequency) = 1 and abs(frequency - 6e9) < 1
    let cg_gain_db = db(gain)
    echo "x_gain_db = $&cg_gain_db"
  else
    echo "note: the 6 GHz point did not run, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
