* Parallel tank at o2 as in ringing_tank, with 1.5 kohm, so the envelope
* decays as exp(-t/3 ns)
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
rtank o2 vss 1.5k
ebuffer rfout vss o2 vss 1
rsupply vdd vss 100
.ends lna
