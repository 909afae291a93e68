* Gain of 10 with a cubic term, y = 10 x - 1000 x^3, behind 50 ohm
* x*x*x is written out because ngspice takes x^3 of a negative x as |x|^3.
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
bamp drive vss v = 10*v(rfin) - 1000*v(rfin)*v(rfin)*v(rfin)
rout drive rfout 50
xcas vdd vss levels_cascode
ro2 vdd o2 1k
rfs fs vss 1k
vd1 d1 vss 0.9
vg3 ib_g3 vss 1.1
xcg vss stage_one
xbuf vss follower_gate
rsupply vdd vss 100
.ends lna

.subckt stage_one vss
vg1 g1 vss 0.75
.ends stage_one

.subckt follower_gate vss
vg g vss 0.9
.ends follower_gate

.subckt levels_cascode vdd vss
rtop vdd mid 1k
rbottom mid vss 1k
vg2 g2 vss 0.7
.ends levels_cascode
