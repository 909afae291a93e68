* Matched 6.02 dB pi attenuator (power loss 4) drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
rin rfin vss 150
rseries rfin rfout 37.5
rout rfout vss 150
rsupply vdd vss 100
* sg, the drivers' low rail, held at 0.25 V; the mode bench reads it
vsg sg vss dc 0.25
.ends lna
