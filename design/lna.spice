* Limba: 3.1 to 10.6 GHz common-gate LNA, top level
* The five inductors are ind_q10 models outside the drawn core.

.subckt lna rfin rfout vdd vss lo

* common-gate stage and its dual-resonance load
xcg rfin d1 x ib_cg vdd vss lo sg cg_stage
xls rfin vss ind_q10 l=14.2n
xl1 d1 x ind_q10 l=3.2n
xl2 x vdd ind_q10 l=7.05n

* shunt-peaked cascode
xcas x o2 ldp ib_cas ib_g3 vdd vss lo sg cas_stage
xld ldp vdd ind_q10 l=1.15n

* source follower into the mixer
xbuf o2 fs rfout ib_buf vdd vss sf_buffer
xlf fs vss ind_q10 l=2.84n

* local decoupling at the cold ends of L2 and Ld: 4.9 pF each, which takes the gain
* from the vdd pad to rfout from -9.5 to -13 dB at 3.2 GHz and costs no headroom
xcdec_l2 vdd vss cap_cmim w=57e-6 l=57e-6 m=1
xcdec_ld vdd vss cap_cmim w=57e-6 l=57e-6 m=1

* bias and supply
xbias ib_cg ib_cas ib_buf ib_g3 ib_sg vdd vss bias_ref
xdecap vdd vss supply_decap

* low level of the shunts' gates in low gain
xstep sg ib_sg vdd vss step_bias

* estimated wire loads between the leaves
xcw_rfin rfin vss cparasitic C=15f
xcw_d1 d1 vss cparasitic C=5f
xcw_x x vss cparasitic C=10f
xcw_o2 o2 vss cparasitic C=10f
xcw_ldp ldp vss cparasitic C=5f
xcw_fs fs vss cparasitic C=10f
xcw_rfout rfout vss cparasitic C=15f
xcw_sg sg vss cparasitic C=20f

.ends lna
