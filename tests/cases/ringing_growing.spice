* Tank at o2 with -30 kohm across it, so a kick grows as exp(t/60 ns)
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
rtank o2 vss -30k
ebuffer rfout vss o2 vss 1
rsupply vdd vss 100
.ends lna
