* The 6.02 dB attenuator drawing only 6 mA, under the 10 mA threshold
.subckt lna rfin rfout vdd vss lo
rin rfin vss 150
rseries rfin rfout 37.5
rout rfout vss 150
rsupply vdd vss 200
.ends lna
