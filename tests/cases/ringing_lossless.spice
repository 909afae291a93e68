* Lossless tank at o2 (5 GHz): a kick rings for ever
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
ebuffer rfout vss o2 vss 1
rsupply vdd vss 100
.ends lna
