* ind_q10: lumped inductor with a peak Q of 10 at 5.73 GHz
* L in parallel with Rp, in series with Rs. Rs is also the DC resistance (1.8 ohm/nH).
* No winding capacitance: the self-resonance is not modelled.
.subckt ind_q10 a b l=1n
.param w0 = {2*3.14159265358979*5.73e9}
lmain a n {l}
rpar a n {20*w0*l}
rser n b {w0*l/20}
.ends ind_q10
