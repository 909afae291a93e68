* 50 ohm from vdd to rfout, drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
rpass vdd rfout 50
rsupply vdd vss 100
.ends lna
