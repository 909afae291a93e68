* Noise current of rnoise enters rfin through cnoise, so it grows with frequency
.subckt lna rfin rfout vdd vss lo
rnoise rfin tap 50
cnoise tap vss 0.5p
rthrough rfin rfout 10 noisy=0
.ends lna
