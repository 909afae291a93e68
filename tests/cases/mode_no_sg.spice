* mode_falling with no node sg, which the mode bench must refuse
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
elo lo_copy vss lo vss 1
rlag lo_copy lag 1k
clag lag vss 1p
bamp drive vss v = v(rfin, vss)*(10 - 7*v(lag, vss)/1.2)
rout drive rfout 50
bsupply vdd vss i = 12m - 5m*v(lag, vss)/1.2
.ends lna
