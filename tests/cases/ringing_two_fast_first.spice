* Two tanks fed from the kick at o2: a 5 GHz ring decaying as exp(-t/30 ns)
* and a 7.3 GHz one ten times larger at first, decaying as exp(-t/1 ns).
* rfout is their sum.
.subckt lna rfin rfout vdd vss lo
rin rfin vss 50
vsense o2 vss 0
fslow vss slow vsense 1
lslow slow vss 1.013n
cslow slow vss 1p
rslow slow vss 15k
ffast vss fast vsense 10
lfast fast vss 0.475n
cfast fast vss 1p
rfast fast vss 500
eslow rfout sum slow vss 1
efast sum vss fast vss 1
rsupply vdd vss 100
.ends lna
