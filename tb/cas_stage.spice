Limba cas_stage: gain from x to o2 at 6 GHz
.param idd_min=5m
.csparam idd_min={idd_min}

* A row on a drawn block may hold drawn cells only. bias_ref's output is a bench source at its
* typical value (the bias reference notes, port table), x is fed through L2 as in the
* amplifier, and the follower on o2 is built here from the kit devices of design/sf_buffer.sch.
.include design/ind_q10.spice

xdut x o2 ldp ib_cas ib_g3 vdd 0 lo 0 cas_stage
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
xl2 x vdd ind_q10 l=7.05n
xld ldp vdd ind_q10 l=1.15n
iib_cas vdd ib_cas dc 0.407m
iib_g3 vdd ib_g3 dc 34.6u

* follower load, sizes as in design/sf_buffer.sch
xcin o2 g cap_cmim w=22e-6 l=22e-6 m=1
xmsf vdd g fs 0 sg13_lv_nmos w=80u l=0.13u ng=20 m=1 rfmode=1
xmrep ib_buf ib_buf sr 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xrrep sr 0 0 rppd w=2.27e-6 l=0.5e-6 m=1 b=0
xrbias ib_buf g 0 rppd w=0.5e-6 l=7.5e-6 m=1 b=0
xcout fs rfout cap_cmim w=52e-6 l=52e-6 m=1
xlf fs 0 ind_q10 l=2.84n
iib_buf vdd ib_buf dc 0.406m
rload rfout 0 50 noisy=0
cload rfout 0 100f

* supply at the chip's vdd, which supply_decap holds at AC ground in the amplifier
vsup vdd 0 dc {vdd}

* 50 ohm source into x, DC-blocked
vsrc emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port x 1u

.control
op
let idd = -i(vsup)
if idd >= idd_min
  ac lin 1 6e9 6e9
  let gain = v(o2)/v(x)
  if length(frequency) = 1 and abs(frequency - 6e9) < 1
    let cas_gain_db = db(gain)
    echo "o2_gain_db = $&cas_gain_db"
  else
    echo "note: the 6 GHz point did not run, no figure is printed"
  end
else
  echo "note: supply current $&idd A under idd_min, bias is off and no figure is printed"
end
.endc

.end
