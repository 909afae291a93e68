* Gain of 10 behind 50 ohm falling to 3 as lo rises, through a 1 ns RC, and 12 mA from vdd
* falling to 7 mA
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
elo lo_copy vss lo vss 1
rlag lo_copy lag 1k
clag lag vss 1p
bamp drive vss v = v(rfin, vss)*(10 - 7*v(lag, vss)/1.2)
rout drive rfout 50
bsupply vdd vss i = 12m - 5m*v(lag, vss)/1.2
* sg, the drivers' low rail, 0.2 V in high gain and 3 mV higher once lo has risen
bsg sg vss v = 0.2 + 0.003*v(lag, vss)/1.2
.ends lna
