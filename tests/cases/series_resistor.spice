* 50 ohm from rfin to rfout with no path to vss, drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
rseries rfin rfout 50
rsupply vdd vss 100
.ends lna
