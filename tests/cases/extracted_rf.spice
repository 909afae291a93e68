* three RF fingers of m1 (one with source and drain swapped), a replica, a dummy
.subckt tiny a d g s vss
X0 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X1 s g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X2 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X3 a a s vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.13u pre_layout=0
X5 g vss cap_cmim l=58u w=58u
Cw0 d g 4.7e-15
.ends tiny
