* rfin finds its own 50 mV, where the input conductance is 40 mS (25 ohm)
.subckt lna rfin rfout vdd vss lo
ibias vdd rfin 1m
binput rfin vss i = 0.4*v(rfin)*abs(v(rfin))
eout drive vss rfin vss 1
rout drive rfout 50
creverse rfout rfin 1f
.ends lna
