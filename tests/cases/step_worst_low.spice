* The switched pi attenuators, with 1.5 nH across rfout at lo = 1.2 V
.subckt lna rfin rfout vdd vss lo
bin rfin vss i = v(rfin, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
bseries rfin rfout i = v(rfin, rfout)*(1/37.5 + (1/120 - 1/37.5)*v(lo, vss)/1.2)
bout rfout vss i = v(rfout, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
rsupply vdd vss 100

* The coil carries a copy of v(rfout), and bshunt draws its current from rfout scaled by
* v(lo)/1.2, so rfout sees the coil in low gain and nothing in high gain.
ecopy copy vss rfout vss 1
* 1 mohm breaks the loop of sources that the coil closes at DC
rwire copy wire 1m
lshunt wire sense 1.5n
vsense sense vss 0
bshunt rfout vss i = i(vsense)*v(lo, vss)/1.2
.ends lna
