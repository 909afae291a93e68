* As known_bias, without the follower gate net
* d1 and g1 ride on rfin, so M1 keeps Vds = 0.9 V and Vgs = 0.75 V.
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
eamp drive vss rfin vss 10
rout drive rfout 50
bd1 d1 vss v = 0.9 + v(rfin)
vo2 o2 vss 1.0
vfs fs vss 0.2
vg3 ib_g3 vss 1.1
xcg rfin vss stage_one
xcas vss levels
* no follower gate net
rsupply vdd vss 100
.ends lna

.subckt stage_one rfin vss
bg1 g1 vss v = 0.75 + v(rfin)
.ends stage_one

.subckt levels vss
vmid mid vss 0.45
vg2 g2 vss 0.7
.ends levels

