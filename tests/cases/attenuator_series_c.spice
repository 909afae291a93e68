* Matched 6.02 dB pi attenuator behind 0.5 pF in series with rfin, drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
cseries rfin inner 0.5p
rin inner vss 150
rseries inner rfout 37.5
rout rfout vss 150
rsupply vdd vss 100
.ends lna
