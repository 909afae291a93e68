* The falling gain of mode_falling through a 20 ns RC, still moving when the run ends
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
elo lo_copy vss lo vss 1
rlag lo_copy lag 1k
clag lag vss 20p
bamp drive vss v = v(rfin, vss)*(10 - 7*v(lag, vss)/1.2)
rout drive rfout 50
bsupply vdd vss i = 12m - 5m*v(lag, vss)/1.2
* sg as in mode_falling
bsg sg vss v = 0.2 + 0.003*v(lag, vss)/1.2
.ends lna
