* The same currents in the other order: stages at 8.4, 7.2 and 4.8 mA, replicas of 0.35, 0.4 and 0.25 mA
.subckt lna rfin rfout vdd vss lo
xls rfin vss ind_q10 l=14.2n
xld ldp vdd ind_q10 l=1.15n
xlf fs vss ind_q10 l=2.84n
im1 vdd rfin dc 8.4m
im2 ldp vss dc 7.2m
isf vdd fs dc 4.8m
xbias vdd vss replicas
rout rfout vss 50
.ends lna

.subckt replicas vdd vss
icg vdd vss dc 0.35m
icas vdd vss dc 0.4m
ibuf vdd vss dc 0.25m
.ends replicas
