* The switched pi attenuators, with 0.5 pF across rfout at lo = 0
.subckt lna rfin rfout vdd vss lo
bin rfin vss i = v(rfin, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
bseries rfin rfout i = v(rfin, rfout)*(1/37.5 + (1/120 - 1/37.5)*v(lo, vss)/1.2)
bout rfout vss i = v(rfout, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
rsupply vdd vss 100

* as in step_worst_low, but the copied capacitor counts in high gain only
ecopy copy vss rfout vss 1
cshunt copy sense 0.5p
vsense sense vss 0
bshunt rfout vss i = i(vsense)*(1 - v(lo, vss)/1.2)
.ends lna
