* three pmos fingers of a shunt (one with source and drain swapped), an nmos on the same nets
.subckt tiny d g vdd vss
X0 d g vdd vdd sg13_lv_pmos ad=0.31p pd=2.01u as=0.31p ps=2.01u w=1.63u l=0.13u pre_layout=0
X1 vdd g d vdd sg13_lv_pmos ad=0.31p pd=2.01u as=0.31p ps=2.01u w=1.63u l=0.13u pre_layout=0
X2 d g vdd vdd sg13_lv_pmos ad=0.31p pd=2.01u as=0.31p ps=2.01u w=1.63u l=0.13u pre_layout=0
X3 d g vdd vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 g vss vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
.ends tiny
