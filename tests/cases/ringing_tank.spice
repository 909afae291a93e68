* Parallel tank at o2 with a known ring: 1.013 nH and 1 pF (5 GHz), 15 kohm,
* so the envelope decays as exp(-t/30 ns). rfout follows o2 through a buffer.
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
rtank o2 vss 15k
ebuffer rfout vss o2 vss 1
rsupply vdd vss 100
.ends lna
