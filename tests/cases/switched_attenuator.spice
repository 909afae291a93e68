* The 6.02 dB pi attenuator with 50 ohm across rfout while lo is at 1.2 V
.subckt lna rfin rfout vdd vss lo
rin rfin vss 150
rseries rfin rfout 37.5
rout rfout vss 150
rsupply vdd vss 100
* i = v(rfout) v(lo)/60 is 20 mS at lo = 1.2 V and nothing at lo = 0
bstep rfout vss i = v(rfout, vss)*v(lo, vss)/60
.ends lna
