* Matched pi attenuators, 6.02 dB at lo = 0 and 13.98 dB at lo = 1.2 V, drawing 12 mA from vdd
.subckt lna rfin rfout vdd vss lo
* each conductance moves linearly with v(lo), from the 6.02 dB pi (150, 37.5, 150 ohm)
* to the 13.98 dB pi (75, 120, 75 ohm)
bin rfin vss i = v(rfin, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
bseries rfin rfout i = v(rfin, rfout)*(1/37.5 + (1/120 - 1/37.5)*v(lo, vss)/1.2)
bout rfout vss i = v(rfout, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
rsupply vdd vss 100
.ends lna
