* Cells as signoff passes them, built from ideal elements: the two-pole loop of
* loop_two_pole.spice, with its input on the gate of XMREP, an ideal stand-in for the replica

.subckt gate_sense d g vss
gsense vss d g vss 1m
rsense d vss 1k
.ends

.subckt bias_ref ib_cg ib_cas ib_buf ib_g3 ib_sg vdd vss
iref vdd ib_sg 10u
.ends

.subckt step_bias sg ib vdd vss
rib ib vss 10k
rsupply vdd vss 10k
XMREP rep sg vss gate_sense
g1 n1 vss rep vss 1m
r1 n1 vss 100k
c1 n1 vss 1.5915494e-9
g2 vss sg n1 vss 1m
r2 sg vss 10k
c2 sg vss 1.5915494e-11
.ends
