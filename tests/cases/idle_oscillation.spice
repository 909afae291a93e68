* Linear gain of 10 with a 5 mV, 1.5 GHz tone at rfout that no input drives
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
eamp drive vss rfin vss 10
vspur drive spur sin(0 5m 1.5e9)
rout spur rfout 50
rsupply vdd vss 100
.ends lna
