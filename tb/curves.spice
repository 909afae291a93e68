* Limba curves for the datasheet: S21, S11 and S22 from 1 to 15 GHz, NF in band

.include design/ind_q10.spice
.include design/lna.spice

vsupply vbat 0 {vdd}
lbond vbat vbw 1n
rbond vbw vdd_chip 0.1

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1u
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd_chip 0 lo lna
* gain step held at high gain: lo from a bench source through 1 kohm
vlo lo_drive 0 dc 0
rlo lo_drive lo 1k
cload rfout 0 100f

vin src 0 dc 0 ac 1
cblock2 src src2 1u
rsource src2 rfin2 50 noisy=0
xdut2 rfin2 rfout2 vdd_chip 0 lo lna
rload rfout2 0 50 noisy=0
cload2 rfout2 0 100f

.control
op
let idd = -i(vsupply)
if idd < 20m
  echo note: the bias is off, so no curve is written
  quit
end
sp lin 141 1e9 15e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
wrdata curves_sparam.txt s21 s11 s22
noise v(rfout2) vin lin 76 3.1e9 10.6e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata curves_noise.txt nf
* two copies of the amplifier share the supply
let idd_ma = op1.idd*1e3/2
print idd_ma
.endc

.end
