* Limba function: whole amplifier from a supply ramp, idle current, idle ripple, then a 6 GHz tone

.include design/ind_q10.spice
.include design/lna.spice

* supply with bond wire, ramped over 100 ns
vsupply vbat 0 pwl(0 0 100n {vdd} 1u {vdd})
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

* source and loads
* -30 dBm available: 20 mV peak EMF, starting at 1 us
vin src 0 dc 0 sin(0 20m 6e9 1u)
rsource src port1 50
* A 100 pF block charges in 5 ns. A 1 uF block behind 50 ohm would still be
* charging at 1 us and feed about 1 mA into M1's source.
cblock port1 rfin 100p
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
rload rfout 0 50
cload rfout 0 100f

.control
* The step may grow to 1 ns while the amplifier idles. The supply's PWL corner at 1 us is a
* breakpoint where the tone starts, which a sine's delay alone is not, and trtol=1 keeps the
* tone's steps fine enough for 0.05 dB. Only the last 104 ns are kept, and they are resampled
* at 1 ps (tstep) for the Fourier sum.
option trtol=1
save v(rfout) i(vsupply)
tran 1p 1.004u 0.9u 1n

let idd = 0
let ripple = 1
meas tran idd_avg avg i(vsupply) from=0.9u to=1u
meas tran rip_max max v(rfout) from=0.9u to=1u
meas tran rip_min min v(rfout) from=0.9u to=1u
let idd = -idd_avg
let ripple = rip_max - rip_min

* fundamental over the last 12 cycles, 2000 samples
linearize v(rfout)
let points = length(time)
let wave = v(rfout)[points - 2000, points - 1]
let phase = 2*pi*6e9*time[points - 2000, points - 1]
let in_phase = 2*mean(wave*cos(phase))
let quadrature = 2*mean(wave*sin(phase))
let amplitude = sqrt(in_phase^2 + quadrature^2)
setplot tran1
let amplitude = tran2.amplitude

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
