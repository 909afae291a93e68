v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=x dir=inout}
L 7 -140 -40 -120 -40 {}
T {x} -115 -46 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=o2 dir=inout}
L 7 140 0 120 0 {}
T {o2} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ldp dir=inout}
L 7 140 -40 120 -40 {}
T {ldp} 115 -46 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ib dir=inout}
L 7 -140 20 -120 20 {}
T {ib} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ib_g3 dir=inout}
L 7 -140 60 -120 60 {}
T {ib_g3} -115 54 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 120 0 100 {}
T {vss} 5 86 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=lo dir=inout}
L 7 -140 -80 -120 -80 {}
T {lo} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=sg dir=inout}
L 7 -140 80 -120 80 {}
T {sg} -115 74 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -120 0 0 0.2 0.2 {}
