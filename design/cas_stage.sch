v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -440 900 -440 {}
N -300 320 900 320 {}
N -300 80 90 80 {}
N 150 80 340 80 {}
N 340 80 380 80 {}
N 340 80 340 110 {}
N 340 170 340 200 {}
N -300 200 -60 200 {}
N -60 200 0 200 {}
N 0 200 340 200 {}
N -60 200 -60 230 {}
N -60 230 -40 230 {}
N 0 260 0 320 {}
N 420 110 420 320 {}
N 420 -70 420 50 {}
N 420 -130 420 -200 {}
N 420 -200 560 -200 {}
N 560 -200 900 -200 {}
N 560 -200 560 -220 {}
N 560 -280 560 -320 {}
N 560 -320 900 -320 {}
N 850 -440 850 -420 {}
N -300 -260 40 -260 {}
N 40 -260 120 -260 {}
N 120 -260 180 -260 {}
N 180 -260 360 -260 {}
N 120 -260 120 -200 {}
N 120 -200 140 -200 {}
N 180 -260 180 -230 {}
N 40 -260 40 -230 {}
N 360 -260 360 -100 {}
N 360 -100 380 -100 {}
N 180 -170 180 -150 {}
N 180 -90 180 -60 {}
N 120 -60 180 -60 {}
N 120 -60 120 -30 {}
N 120 -30 140 -30 {}
C {iopin.sym} -300 80 0 1 {name=p1 lab=x}
C {iopin.sym} 900 -200 0 0 {name=p2 lab=o2}
C {iopin.sym} 900 -320 0 0 {name=p3 lab=ldp}
C {iopin.sym} -300 200 0 1 {name=p4 lab=ib}
C {iopin.sym} -300 -260 0 1 {name=p33 lab=ib_g3}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p6 lab=vss}
T {input coupling} -140 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 120 80 3 0 {name=Cc
model=cap_cmim
w=31.3e-6
l=31.3e-6
m=1
spiceprefix=X
}
C {lab_wire.sym} 260 80 0 0 {name=p8 lab=g2}
T {1.47 pF, ten times Cgs of M2:
the divider costs under 1 dB} -140 15 0 0 0.2 0.2 {}
T {cascode} 480 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 80 0 0 {name=M2
l=0.13u
w=36u
ng=4
m=5
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 80 0 1 {name=p12 lab=vss}
T {20 fingers of 9 um in five RF cells at 7.7 mA:
wide fingers keep Vdsat low, so M2 stays
saturated at the trough at slow_cold} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -100 0 0 {name=M3
l=0.13u
w=48u
ng=12
m=8
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -100 0 1 {name=p16 lab=vss}
C {lab_wire.sym} 420 -10 0 0 {name=p9 lab=mid}
T {96 fingers of 4 um in eight RF cells: the low Vgs
leaves mid high enough for M2 with the gate at vdd} 520 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 -390 0 0 {name=Cvdd
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 850 -360 0 0 {name=p18 lab=vss}
T {1 pF supply decoupling
at the stage} 680 -410 0 0 0.2 0.2 {}
T {replica bias} 100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 230 0 0 {name=Mr2
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 230 0 1 {name=p22 lab=vss}
T {one finger of M2's row:
0.41 mA sets 7.7 mA} 100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 140 2 0 {name=Rb2
w=0.5e-6
l=36e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=18.6k
}
T {19 kohm, so x is not loaded. Bias RC
about 30 ns, settling shown in the
compression notes} -280 110 0 0 0.2 0.2 {}
T {shunt-peaked load} 600 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 560 -250 2 0 {name=Rd3
w=10e-6
l=0.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=22.6
}
T {about 21 ohm in rppd: its drop is about 0.15 V,
which leaves o2 room for the swing} 600 -270 0 0 0.2 0.2 {}
T {cascode gate stack} -280 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=Mr3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 1 {name=p37 lab=vss}
C {lab_wire.sym} 180 -160 0 0 {name=p36 lab=s3}
T {M3's current density at 50 uA,
so s3 stands for mid} -280 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 -120 0 0 {name=Rst
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=654
}
T {about 0.7 kohm: the stack regulates at
typical and the fast corners, where M3
needs the room, and clamps at the slow ones} -280 -160 0 0 0.2 0.2 {}
C {lab_wire.sym} 180 -70 0 0 {name=p38 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -30 0 0 {name=Mb3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=p42 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=p43 lab=vss}
T {one Vgs at the stack current:
the base level of mid} -280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 -200 0 0 {name=Cg3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -170 0 0 {name=p45 lab=vss}
T {1 pF at M3's gate} -20 -300 0 0 0.2 0.2 {}
T {gain step} 1100 -440 0 0 0.3 0.3 {}
C {iopin.sym} 1100 -380 0 1 {name=p90 lab=lo}
C {iopin.sym} 1100 -350 0 1 {name=psg lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mdp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=Mdn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -300 0 0 {name=p70 lab=lo}
C {lab_pin.sym} 1180 -180 0 0 {name=p71 lab=lo}
C {lab_pin.sym} 1220 -330 0 1 {name=p72 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=p74 lab=sg}
C {lab_pin.sym} 1220 -180 0 1 {name=p75 lab=vss}
N 1220 -270 1220 -210 {}
N 1220 -240 1300 -240 {}
C {lab_wire.sym} 1260 -240 0 0 {name=p76 lab=shunt_g}
T {driver: lo high pulls the
shunt gates to sg} 1100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=Mso2
l=0.13u
w=70.4u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -300 0 0 {name=p77 lab=shunt_g}
C {lab_pin.sym} 1520 -330 0 1 {name=p78 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 1520 -270 0 1 {name=p80 lab=o2}
T {70 um in 22 fingers: the channel is the
shunt, about 28 ohm at typical, for the 6 GHz
step. Its off capacitance at o2 costs the top
edge, which L1 at 3.2 nH gives back} 1580 -320 0 0 0.2 0.2 {}
C {title.sym} -260 480 0 0 {name=l1 author="Limba, shunt-peaked cascode stage"}
