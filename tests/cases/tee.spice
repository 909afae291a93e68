* Resistive tee with unequal arms
.subckt lna rfin rfout vdd vss lo
rfirst rfin mid 20
rshunt mid vss 100
rsecond mid rfout 40
.ends lna
