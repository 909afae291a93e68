* ind_q10: lumped inductor with a peak Q of 10 at 5.73 GHz
* L in parallel with Rp, in series with Rs. Rs is also the DC resistance (1.8 ohm/nH).
* f_sr is the self-resonance. By default it is infinite and the coil has no winding capacitance.
.subckt ind_q10 a b l=1n f_sr=1e99
.param w0 = {2*3.14159265358979*5.73e9}

.if (f_sr < 1e90)
* Cw across the terminals pulls Q down by about 1 - (f/f_sr)^2. Rs and Rp are scaled
* by one factor so that the peak stays at 10: to first order in 1/Q, Q(x) at x = f/5.73 GHz
* is (10/scale) 2x(1 - s^2 x^2)/(1 + x^2) with s = 5.73 GHz/f_sr, which peaks at x^2 = u.
* At f_sr = 25 GHz the scale is 0.952 and the peak sits at 5.22 GHz.
.param s2 = {(w0/(2*3.14159265358979*f_sr))**2}
.param u = {2/((1 + 3*s2) + sqrt((1 + 3*s2)**2 + 4*s2))}
.param scale = {2*sqrt(u)*(1 - s2*u)/(1 + u)}
cw a b {1/((2*3.14159265358979*f_sr)**2*l)}
lmain a n {l}
rpar a n {20*w0*l/scale}
rser n b {w0*l/20*scale}
.else
lmain a n {l}
rpar a n {20*w0*l}
rser n b {w0*l/20}
.endif
.ends ind_q10
