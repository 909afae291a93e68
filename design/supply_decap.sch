v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -200 800 -200 {}
N -300 200 800 200 {}
N 0 -200 0 -160 {}
N 0 -100 0 -40 {}
N 0 -40 150 -40 {}
N 150 -40 350 -40 {}
N 350 -40 550 -40 {}
N 550 -40 750 -40 {}
N 150 -40 150 -30 {}
N 350 -40 350 -30 {}
N 550 -40 550 -30 {}
N 750 -40 750 -30 {}
N 150 30 150 200 {}
N 350 30 350 200 {}
N 550 30 550 200 {}
N 750 30 750 200 {}
C {sg13g2_pr/rsil.sym} 0 -130 0 0 {name=R1
w=10e-6
l=5.9e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=5.03
}
C {lab_wire.sym} 80 -40 0 0 {name=l2 lab=mid}
T {5 ohm: damps 1 nH against 20 pF} -280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
T {5 pF unit, one of four} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=C2
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
T {5 pF unit, one of four} 360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=C3
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
T {5 pF unit, one of four} 560 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C4
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
T {5 pF unit, one of four} 760 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p2 lab=vss}
T {Damped supply decoupling, 20 pF behind 5 ohm} -280 -300 0 0 0.3 0.3 {}
C {title.sym} -260 360 0 0 {name=l1 author="Limba, supply decoupling"}
