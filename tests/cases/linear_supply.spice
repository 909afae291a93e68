* Linear gain of 10 behind 50 ohm, drawing 12 mA from the supply
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
eamp drive vss rfin vss 10
rout drive rfout 50
rsupply vdd vss 100
.ends lna
