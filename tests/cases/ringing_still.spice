* The kick's tank at o2 does not reach rfout, which stays still
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
rtank o2 vss 15k
rout rfout vss 50
rsupply vdd vss 100
.ends lna
