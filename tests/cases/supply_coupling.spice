* 0.2 pF from vdd to rfout, drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
cpass vdd rfout 0.2p
rsupply vdd vss 100
.ends lna
