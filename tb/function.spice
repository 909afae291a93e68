* Limba function: whole amplifier from a supply ramp, idle current, idle ripple, then a 6 GHz tone

.include design/ind_q10.spice
.include design/lna.spice

* supply with bond wire
vsupply vbat 0 pwl(0 0 100n {vdd})
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

* source and loads
* -30 dBm available: 20 mV peak EMF, starting at 1 us
vin src 0 dc 0 sin(0 20m 6e9 1u)
rsource src rfin 50
xdut rfin rfout vdd_chip 0 lna
rload rfout 0 50
cload rfout 0 100f

.control
* No TMAX: the step grows during the idle microsecond, and the tone's delayed start is a breakpoint.
tran 100p 1.004u

let idd = 0
let ripple = 1
let vout1 = 0
let vout2 = 0
meas tran idd_avg avg i(vsupply) from=0.9u to=1u
meas tran rip_max max v(rfout) from=0.9u to=1u
meas tran rip_min min v(rfout) from=0.9u to=1u
let idd = -idd_avg
let ripple = rip_max - rip_min

* fundamental over the last 12 cycles
let tend = 1.004u
let tbegin = tend - 12/6e9
let cosine = v(rfout)*cos(2*pi*6e9*time)
let sine = v(rfout)*sin(2*pi*6e9*time)
meas tran icos integ cosine from=$&tbegin to=$&tend
meas tran isin integ sine from=$&tbegin to=$&tend
let amplitude = 2*sqrt(icos^2 + isin^2)/(tend - tbegin)

if idd < 10m
  echo note: the bias is off, so no figure is printed
else
  if ripple > 1m
    echo note: rfout ripples at idle, so no figure is printed
  else
    let idd_ma = idd*1e3
    let ripple_mv = ripple*1e3
    let gain_db = 20*log10(amplitude/(20m/2))
    print idd_ma ripple_mv gain_db
  end
end
.endc

.end
