v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
B 5 137.5 -62.5 142.5 -57.5 {name=ib_cg dir=inout}
L 7 140 -60 120 -60 {}
T {ib_cg} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ib_cas dir=inout}
L 7 140 -20 120 -20 {}
T {ib_cas} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=ib_buf dir=inout}
L 7 140 20 120 20 {}
T {ib_buf} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=ib_g3 dir=inout}
L 7 140 60 120 60 {}
T {ib_g3} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=ib_sg dir=inout}
L 7 140 100 120 100 {}
T {ib_sg} 115 94 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 7 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 140 0 120 {}
T {vss} 5 106 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -140 0 0 0.2 0.2 {}
