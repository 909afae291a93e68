* Tank at o2 with its capacitor line cut short
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2
ebuffer rfout vss o2 vss 1
rsupply vdd vss 100
.ends lna
