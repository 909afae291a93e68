Limba in a package, S-parameters and noise at high and low gain
.param idd_min=10m
.csparam idd_min={idd_min}
.param product=1
.csparam product={product}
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

* input network of the product: pad and the kit's 2 kV ESD diodes, no coil
* The diodes add 54 fF at the pad's bias, so 150 fF sit on the pad in all.
xcpad pad vss cparasitic C=96f
xesd_vdd vdd_chip pad vss diodevdd_2kv
xesd_vss vdd_chip pad vss diodevss_2kv

* ports
* product=1: port 1 on the board drives rfin through the pad, and port 2 with
* its 100 fF sits on the IP's vss, as the mixer on the same die does. l_vss is
* then in port 1's loop only.
* product=0, the test chip: no pad, port 1 returns on rfin's ground pads, tied
* to vss on the die through l_rfin_gnd, and port 2 sits on the board.
* port1_board=1 moves port 1's return to the board beside port 2, so that
* l_vss is in the loop of both ports.
* Topology cannot follow a parameter, so each switch below is a noiseless
* resistor of 1 uohm or 1 Gohm.
.param on_board = {product ? 1 : port1_board}
vsrc1 port1 rfin_gnd dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
rpad pad rfin {product ? 1u : 1g} noisy=0
lrfin_gnd rfin_gnd return1 {l_rfin_gnd}
rreturn_pads return1 vss {on_board ? 1g : 1u} noisy=0
rreturn_board return1 0 {on_board ? 1u : 1g} noisy=0
vsrc2 rfout return2 dc 0 ac 0 portnum 2 z0 50
cload rfout return2 100f
rreturn2_die return2 vss {product ? 1u : 1g} noisy=0
rreturn2_board return2 0 {product ? 1g : 1u} noisy=0

.control
foreach step 0 1
  set mode = high
  if $step = 1
    set mode = low
    alterparam gain_step=1
    reset
  end
  set wide_points = 0
  set band_points = 0
  set noise_points = 0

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
    let points = length(frequency)
    if abs(frequency[29] - 6e9) < 1
      set band_points = "$&points"
    end
    set s21_min_db = "$&s21_min_db"
    set s11_max_db = "$&s11_max_db"

    * noise in the product only, as the noise bench defines it: F = 1 + Sv_in/(4 k T0 Rs)
    * with T0 = 290 K, Sv_in referred to port 1's EMF, and the ports' 50 ohm noiseless
    * Every plot is dropped first, so that the spectrum is always noise1.
    if product = 1
      destroy all
      noise v(rfout, return2) vsrc1 lin 151 3.1e9 10.6e9
      setplot noise1
      let points = length(frequency)
      if abs(frequency[58] - 6e9) < 1
        set noise_points = "$&points"
      end
      let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
      let nf_max_db = vecmax(10*log10(factor))
      set nf_max_db = "$&nf_max_db"
    end

    * A failed sweep leaves the previous plot current, so every grid is checked.
    if $wide_points = 249 and $band_points = 76
      echo "k_min_$mode = $k_min"
      echo "delta_max_$mode = $delta_max"
      echo "s11_max_db_$mode = $s11_max_db"
      echo "s21_min_db_$mode = $s21_min_db"
      if product = 1
        if $noise_points = 151
          echo "nf_max_db_$mode = $nf_max_db"
        else
          echo "note: the noise sweep did not run at $mode gain, no noise figure is printed"
        end
      end
    else
      echo "note: a sweep did not run at $mode gain, no figure is printed"
    end
  else
    echo "note: supply current $&idd A at $mode gain under idd_min, bias is off and no figure is printed"
  end
end
.endc

.end
