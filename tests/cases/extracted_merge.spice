* two fingers of one device with unequal junctions, the second drawn the other way round
.subckt tiny d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X1 s g d vss sg13_lv_nmos ad=3p pd=12u as=5p ps=20u w=5u l=0.13u pre_layout=0 rfmode=1
X2 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u pre_layout=0 rfmode=1
.ends tiny
