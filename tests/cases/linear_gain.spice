* Linear gain of 10 behind 50 ohm, with inner nets at known DC and 6 GHz levels
.subckt lna rfin rfout vdd vss
rin rfin vss 50
eamp drive vss rfin vss 10
rout drive rfout 50
xcas rfin vss levels_cascode
bo2 o2 vss v = 0.9 - 4*v(rfin)
bfs fs vss v = 0.25 + 2*v(rfin)
rsupply vdd vss 100
.ends lna

.subckt levels_cascode rfin vss
bmid mid vss v = 0.4 + 5*v(rfin)
.ends levels_cascode
