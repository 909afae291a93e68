v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1
w=10e-6
l=5.9e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {5 ohm: damps 1 nH against 20 pF} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 375 150 0 0 {name=C1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 375 120 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 375 180 0 0 {name=l4 lab=vss}
T {5 pF unit, one of four} 445 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 625 150 0 0 {name=C2
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 625 120 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 625 180 0 0 {name=l6 lab=vss}
T {5 pF unit, one of four} 695 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 875 150 0 0 {name=C3
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 875 120 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 875 180 0 0 {name=l8 lab=vss}
T {5 pF unit, one of four} 945 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1125 150 0 0 {name=C4
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1125 120 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 1125 180 0 0 {name=l10 lab=vss}
T {5 pF unit, one of four} 1195 125 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
T {Damped supply decoupling, 20 pF behind 5 ohm} -300 -300 0 0 0.3 0.3 {}
