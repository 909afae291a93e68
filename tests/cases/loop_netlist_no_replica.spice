* step_bias without its replica XMREP

.subckt bias_ref ib_cg ib_cas ib_buf ib_g3 ib_sg vdd vss
iref vdd ib_sg 10u
.ends

.subckt step_bias sg ib vdd vss
rib ib vss 10k
rsupply vdd vss 10k
g1 n1 vss sg vss 1m
r1 n1 vss 100k
g2 vss sg n1 vss 1m
r2 sg vss 10k
.ends
