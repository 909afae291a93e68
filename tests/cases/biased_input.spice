* known_bias with rfin on 70 mV behind 50 ohm, and 1 fF back to rfin so that S12 is not zero
.subckt lna rfin rfout vdd vss lo
vbias bias vss 0.07
rin rfin bias 50
eamp drive vss rfin bias 10
rout drive rfout 50
creverse rfout rfin 1f
bd1 d1 vss v = 0.9 + v(rfin)
vo2 o2 vss 1.0
vfs fs vss 0.2
vg3 ib_g3 vss 1.1
xcg rfin vss stage_one
xcas vss levels
xbuf vss follower_gate
rsupply vdd vss 100
.ends lna

.subckt stage_one rfin vss
bg1 g1 vss v = 0.75 + v(rfin)
.ends stage_one

.subckt levels vss
vmid mid vss 0.45
vg2 g2 vss 0.7
.ends levels

.subckt follower_gate vss
vg g vss 0.9
.ends follower_gate
