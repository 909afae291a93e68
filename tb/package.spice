Limba in a package, S-parameters at high and low gain
.param idd_min=10m
.csparam idd_min={idd_min}
.param l_rfin_gnd=0
.csparam l_rfin_gnd={l_rfin_gnd}
.param l_vss=0.3n r_vss=0.1
.param port1_board=0
.csparam port1_board={port1_board}
.param gain_step=0

.include design/ind_q10.spice
.include design/lna.spice

xdut rfin rfout vdd_chip vss lo lna
* gain step: lo from a bench source through 1 kohm, low gain with gain_step=1
vlo lo_drive 0 dc {gain_step*vdd}
rlo lo_drive lo 1k

* the IP's ground reaches the board through its bond
lvss vss vss_bond {l_vss}
rvss vss_bond 0 {r_vss}

* supply through the bond wire, from the board
vsup vdd_pad 0 dc {vdd}
lbond vdd_pad bond 1n
rbond bond vdd_chip 0.1

* ports
* The input port returns on rfin's ground pads, which are tied to the IP's vss
* on the die, through l_rfin_gnd. The output port and its 100 fF sit on the board.
* With port1_board=1 the input port returns on the board beside the output port
* instead, so l_vss sits in the loop of both ports. Topology cannot follow a
* parameter, so the two returns are resistors of 1 uohm or 1 Gohm.
vsrc1 port1 rfin_gnd dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
lrfin_gnd rfin_gnd return1 {l_rfin_gnd}
rreturn_pads return1 vss {port1_board ? 1g : 1u}
rreturn_board return1 0 {port1_board ? 1u : 1g}
vsrc2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 100f

.control
foreach step 0 1
  set mode = high
  if $step = 1
    set mode = low
    alterparam gain_step=1
    reset
  end
  unset wide_points
  unset k_min
  unset delta_max

  op
  let idd = -i(vsup)
  if idd >= idd_min

    * stability, 0.1 to 30 GHz
    sp dec 100 0.1e9 30.2e9
    let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
    let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
    let k_min = vecmin(rollett)
    let delta_max = vecmax(delta)
    let points = length(frequency)
    set wide_points = "$&points"
    set k_min = "$&k_min"
    set delta_max = "$&delta_max"

    * band, 3.1 to 10.6 GHz
    sp lin 76 3.1e9 10.6e9
    let s21_min_db = vecmin(db(S_2_1))
    let s11_max_db = vecmax(db(S_1_1))

    * A failed sweep leaves the previous plot current, so both grids are checked.
    if $wide_points = 249 and length(frequency) = 76 and abs(frequency[29] - 6e9) < 1
      echo "k_min_$mode = $k_min"
      echo "delta_max_$mode = $delta_max"
      echo "s11_max_db_$mode = $&s11_max_db"
      echo "s21_min_db_$mode = $&s21_min_db"
    else
      echo "note: a sweep did not run at $mode gain, no figure is printed"
    end
  else
    echo "note: supply current $&idd A at $mode gain under idd_min, bias is off and no figure is printed"
  end
end
.endc

.end
