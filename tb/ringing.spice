* Limba idle ringing: a kick at o2 from the operating point, watched for 100 ns

.include design/ind_q10.spice
.include design/lna.spice

vsupply vbat 0 {vdd}
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

rsource port1 0 50
cblock port1 rfin 1u
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
rload rfout 0 50
cload rfout 0 100f

* 20 ps, 200 uA charge kick into the cascode output, 1 ns after start
ikick 0 xdut.o2 dc 0 pulse(0 200u 1n 5p 5p 20p 1)

.control
* Trapezoidal integration with a 2 ps ceiling keeps a 15 GHz ring as it is. Gear, which the
* other benches use, and a free-growing step both damp a ring numerically.
option method=trap
save v(rfout) i(vsupply)
tran 1p 101n 0 2p

let idd = 0
let early = 1
let late = 1
meas tran idd_avg avg i(vsupply) from=0 to=1n
let idd = -idd_avg
meas tran early_max max v(rfout) from=1n to=11n
meas tran early_min min v(rfout) from=1n to=11n
meas tran late_max max v(rfout) from=91n to=101n
meas tran late_min min v(rfout) from=91n to=101n
let early = early_max - early_min
let late = late_max - late_min

if idd < 10m
  echo note: the bias is off, so no figure is printed
else
  let ring_ratio = late/early
  let kick_mv = early*1e3
  print kick_mv ring_ratio
end
.endc

.end
