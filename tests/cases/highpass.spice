* Series capacitor between unequal shunt resistors
.subckt lna rfin rfout vdd vss lo
rin rfin vss 200
cseries rfin rfout 0.5p
rout rfout vss 300
.ends lna
