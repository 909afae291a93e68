* Noise current of rnoise enters rfin through lnoise, so it falls with frequency
.subckt lna rfin rfout vdd vss lo
rnoise rfin tap 50
lnoise tap vss 2.5n
rthrough rfin rfout 10 noisy=0
.ends lna
