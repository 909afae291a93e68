* The switched pi attenuators with 1 kohm from lo to vss, which holds lo at half the drive
.subckt lna rfin rfout vdd vss lo
bin rfin vss i = v(rfin, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
bseries rfin rfout i = v(rfin, rfout)*(1/37.5 + (1/120 - 1/37.5)*v(lo, vss)/1.2)
bout rfout vss i = v(rfout, vss)*(1/150 + (1/75 - 1/150)*v(lo, vss)/1.2)
rsupply vdd vss 100
rload lo vss 1k
* sg held at 0.25 V, as in the attenuator
vsg sg vss dc 0.25
.ends lna
