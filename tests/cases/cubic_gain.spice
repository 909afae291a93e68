* Gain of 10 with a cubic term, y = 10 x - 1000 x^3, behind 50 ohm
* x*x*x is written out because ngspice takes x^3 of a negative x as |x|^3.
.subckt lna rfin rfout vdd vss
rin rfin vss 50
bamp drive vss v = 10*v(rfin) - 1000*v(rfin)*v(rfin)*v(rfin)
rout drive rfout 50
xcas vdd vss levels_cascode
ro2 vdd o2 1k
rfs fs vss 1k
rsupply vdd vss 100
.ends lna

.subckt levels_cascode vdd vss
rtop vdd mid 1k
rbottom mid vss 1k
.ends levels_cascode
