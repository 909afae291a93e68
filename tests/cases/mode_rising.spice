* Gain of 4 behind 50 ohm rising to 12 as lo rises, through a 2 ns RC, and 12 mA from vdd
* rising to 15 mA
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
elo lo_copy vss lo vss 1
rlag lo_copy lag 2k
clag lag vss 1p
bamp drive vss v = v(rfin, vss)*(4 + 8*v(lag, vss)/1.2)
rout drive rfout 50
bsupply vdd vss i = 12m + 3m*v(lag, vss)/1.2
* sg 0.3 V in high gain and 7 mV lower once lo has risen
bsg sg vss v = 0.3 - 0.007*v(lag, vss)/1.2
.ends lna
