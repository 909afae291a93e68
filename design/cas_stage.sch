v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=x}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=o2}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ldp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -180 0 0 {name=p33 lab=ib_g3}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
T {input coupling} 180 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Cc
model=cap_cmim
w=31.3e-6
l=31.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -230 0 0 {name=p7 lab=x}
C {lab_pin.sym} 200 -170 0 0 {name=p8 lab=g2}
T {1.47 pF, ten times Cgs of M2: the divider costs under 1 dB} 240 -210 0 0 0.2 0.2 {}
T {cascode} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=36u
ng=4
m=5
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=p9 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=g2}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=vss}
T {20 fingers of 9 um in five RF cells at 7.7 mA: wide fingers keep Vdsat low, so M2 stays saturated at the trough at slow_cold} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -150 0 0 {name=M3
l=0.13u
w=48u
ng=12
m=8
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 0 {name=p13 lab=o2}
C {lab_pin.sym} 380 -150 0 0 {name=p14 lab=ib_g3}
C {lab_pin.sym} 420 -120 0 0 {name=p15 lab=mid}
C {lab_pin.sym} 420 -150 0 0 {name=p16 lab=vss}
T {96 fingers of 4 um in eight RF cells: the low Vgs leaves mid high enough for M2 with the gate at vdd} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=Cvdd
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -180 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 600 -120 0 0 {name=p18 lab=vss}
T {1 pF supply decoupling at the stage} 640 -160 0 0 0.2 0.2 {}
T {replica bias} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr2
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=p19 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p20 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p22 lab=vss}
T {one finger of M2's row: 0.41 mA sets 7.7 mA} -220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rb2
w=0.5e-6
l=36e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=p23 lab=ib}
C {lab_pin.sym} 200 30 0 0 {name=p24 lab=g2}
T {19 kohm, so x is not loaded. Bias RC about 30 ns, settling shown in the compression notes} 240 20 0 0 0.2 0.2 {}
T {shunt-peaked load} 580 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=Rd3
w=10e-6
l=0.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 30 0 0 {name=p25 lab=o2}
C {lab_pin.sym} 600 90 0 0 {name=p26 lab=ldp}
T {about 21 ohm in rppd: its drop is about 0.15 V, which leaves o2 room for the swing} 640 50 0 0 0.2 0.2 {}
T {cascode gate stack} 900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mr3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=p34 lab=ib_g3}
C {lab_pin.sym} 880 0 0 0 {name=p35 lab=ib_g3}
C {lab_pin.sym} 920 30 0 0 {name=p36 lab=s3}
C {lab_pin.sym} 920 0 0 0 {name=p37 lab=vss}
T {M3's current density at 50 uA, so s3 stands for mid} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 150 0 0 {name=Rst
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 120 0 0 {name=p38 lab=s3}
C {lab_pin.sym} 920 180 0 0 {name=p39 lab=b3}
T {about 0.7 kohm: the stack regulates at typical and the fast corners, where M3 needs the room, and clamps at the slow ones} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mb3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 0 {name=p40 lab=b3}
C {lab_pin.sym} 880 300 0 0 {name=p41 lab=b3}
C {lab_pin.sym} 920 330 0 0 {name=p42 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=p43 lab=vss}
T {one Vgs at the stack current: the base level of mid} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cg3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=p44 lab=ib_g3}
C {lab_pin.sym} 1200 30 0 0 {name=p45 lab=vss}
T {1 pF at M3's gate} 1240 -10 0 0 0.2 0.2 {}
