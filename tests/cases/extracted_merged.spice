* a finger that already carries m
.subckt tiny d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1 m=2
.ends tiny
