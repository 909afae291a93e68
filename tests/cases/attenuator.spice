* Matched 6.02 dB pi attenuator (power loss 4) drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
rin rfin vss 150
rseries rfin rfout 37.5
rout rfout vss 150
rsupply vdd vss 100
.ends lna
