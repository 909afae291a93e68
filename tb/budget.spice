* Limba budget: node gains and noise contributions at 3.1, 6 and 10.6 GHz

.include design/ind_q10.spice
.include design/lna.spice

vsupply vbat 0 {vdd}
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

* The 1 uF block keeps the source from pulling rfin off its bias, as in the other benches.
vin src 0 dc 0 ac 1
cblock src src2 1u
rsource src2 rfin 50 noisy=0
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
rload rfout 0 50 noisy=0
cload rfout 0 100f

.control
op
let idd = -i(vsupply)
if idd < 10m
  echo note: the bias is off, so no figure is printed
  quit
end

* node gains against the available input (EMF/2), and the noise summary at each frequency
foreach frequency 3.1e9 6e9 10.6e9
  ac lin 1 $frequency $frequency
  let gain_d1 = db(v(xdut.d1)/0.5)
  let gain_x = db(v(xdut.x)/0.5)
  let gain_g2 = db(v(xdut.xcas.g2)/0.5)
  let gain_o2 = db(v(xdut.o2)/0.5)
  let gain_rfout = db(v(rfout)/0.5)
  let rin = real(50*v(rfin)/(v(src2) - v(rfin)))
  echo "node gains at $frequency Hz"
  print gain_d1 gain_x gain_g2 gain_o2 gain_rfout rin
  noise v(rfout) vin lin 2 $frequency $frequency 1
  echo "noise summary at $frequency Hz"
  print all
  destroy all
end
.endc

.end
