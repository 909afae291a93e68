v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 97.5 -2.5 102.5 2.5 {name=sg dir=inout}
L 7 100 0 120 0 {}
T {sg} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ib dir=inout}
L 7 -120 0 -100 0 {}
T {ib} -95 -6 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 80 0 60 {}
T {vss} 5 46 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 -80 0 0 0.2 0.2 {}
