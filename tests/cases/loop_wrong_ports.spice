* The two-pole loop as a closed cell, without the port rg

.subckt bias_ref ib_cg ib_cas ib_buf ib_g3 ib_sg vdd vss
iref vdd ib_sg 10u
.ends

.subckt step_bias_open sg ib vdd vss
rib ib vss 10k
rsupply vdd vss 10k
g1 n1 vss sg vss 1m
r1 n1 vss 100k
c1 n1 vss 1.5915494e-9
g2 vss sg n1 vss 1m
r2 sg vss 10k
c2 sg vss 1.5915494e-11
.ends
