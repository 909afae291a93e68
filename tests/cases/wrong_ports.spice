* The attenuator with its supply ports left out
.subckt lna rfin rfout
rin rfin 0 150
rseries rfin rfout 37.5
rout rfout 0 150
.ends lna
