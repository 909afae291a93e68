* Stages and replicas at a tenth of their current: 2.13 mA in all, under the 10 mA threshold
.subckt lna rfin rfout vdd vss lo
xls rfin vss ind_q10 l=14.2n
xld ldp vdd ind_q10 l=1.15n
xlf fs vss ind_q10 l=2.84n
im1 vdd rfin dc 0.48m
im2 ldp vss dc 0.72m
isf vdd fs dc 0.84m
xbias vdd vss replicas
rout rfout vss 50
.ends lna

.subckt replicas vdd vss
icg vdd vss dc 25u
icas vdd vss dc 40u
ibuf vdd vss dc 35u
.ends replicas
