* Linear gain of 10 behind 50 ohm, with inner nets at known DC and 6 GHz levels
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
eamp drive vss rfin vss 10
rout drive rfout 50
xcas rfin vss levels_cascode
bo2 o2 vss v = 0.9 - 4*v(rfin)
bfs fs vss v = 0.25 + 2*v(rfin)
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

.subckt levels_cascode rfin vss
bmid mid vss v = 0.4 + 5*v(rfin)
vg2 g2 vss 0.7
.ends levels_cascode
