* A 0.2 ns ring (100 ohm tank) over a 10 GHz residue of 50 nV that never
* decays, about 1e-5 of the kick, as the simulator's floor
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
ltank o2 vss 1.013n
ctank o2 vss 1p
rtank o2 vss 100
vresidue residue vss dc 0 sin(0 50n 10g)
ebuffer rfout residue o2 vss 1
rsupply vdd vss 100
.ends lna
