* RC low-pass between unequal series resistors
.subckt lna rfin rfout vdd vss lo
rfirst rfin mid 20
cshunt mid vss 0.5p
rsecond mid rfout 10
.ends lna
