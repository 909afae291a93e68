** a shunt and an RF device as xschem writes them
**.subckt tiny d1 g1 rfin shunt_g vdd vss
XM1 d1 g1 rfin vss sg13_lv_nmos w=10u l=0.13u ng=2 m=10 rfmode=1
XMsx d1 shunt_g vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
**.ends
