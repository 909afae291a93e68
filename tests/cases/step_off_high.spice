* The 6.02 dB pi attenuator, drawing nothing from vdd at lo = 0 and 12 mA at lo = 1.2 V
.subckt lna rfin rfout vdd vss lo
rin rfin vss 150
rseries rfin rfout 37.5
rout rfout vss 150
bsupply vdd vss i = 12m*v(lo, vss)/1.2
.ends lna
