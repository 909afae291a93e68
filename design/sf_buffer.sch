v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -360 900 -360 {}
N -300 300 900 300 {}
N -300 -100 -30 -100 {}
N 30 -100 260 -100 {}
N 260 -100 330 -100 {}
N 330 -100 380 -100 {}
N 420 -360 420 -130 {}
N 420 -70 420 -20 {}
N 420 -20 480 -20 {}
N 480 -20 640 -20 {}
N 640 -20 900 -20 {}
N 640 -20 640 0 {}
N 480 -20 480 0 {}
N 480 60 480 300 {}
N 640 60 640 120 {}
N 640 120 760 120 {}
N 760 120 900 120 {}
N 760 120 760 150 {}
N 760 210 760 300 {}
N 260 -100 260 -70 {}
N 260 -10 260 40 {}
N -300 40 40 40 {}
N 40 40 100 40 {}
N 100 40 260 40 {}
N 40 40 40 100 {}
N 40 100 60 100 {}
N 100 40 100 70 {}
N 100 130 100 160 {}
N 100 220 100 300 {}
N 330 -100 330 -70 {}
N 330 -10 330 300 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=o2}
C {iopin.sym} 900 -20 0 0 {name=p2 lab=fs}
C {iopin.sym} 900 120 0 0 {name=p3 lab=rfout}
C {iopin.sym} -300 40 0 1 {name=p4 lab=ib}
C {iopin.sym} -300 -360 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -100 3 0 {name=Cin
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X
}
C {lab_wire.sym} 180 -100 0 0 {name=p8 lab=g}
T {0.73 pF, ten times the load on g. More
buys little gain and slows the bias} -280 -200 0 0 0.2 0.2 {}
T {source follower} 520 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -100 0 0 {name=Msf
l=0.13u
w=80u
ng=20
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -100 0 1 {name=p12 lab=vss}
T {20 fingers of 4 um, gm near 45 mS at 8 mA.
Wider fingers add more Cgd at o2 than they add gain} 520 -200 0 0 0.2 0.2 {}
T {replica bias} -280 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=Mrep
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 100 0 1 {name=p16 lab=vss}
C {lab_wire.sym} 100 150 0 0 {name=p15 lab=sr}
T {one finger of Msf's row:
0.4 mA sets 8 mA} -280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 190 0 0 {name=Rrep
w=2.27e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=88.0
}
T {88 ohm of rppd at its shortest, flat like
Lf's 5.1 ohm: 20 times that less 14%,
which offsets the replica's lower Vds} -280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -40 2 0 {name=Rbias
w=0.5e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3.99k
}
T {4 kohm, bias RC of 4.1 ns at worst} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 30 0 0 {name=Cout
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
T {4.1 pF, loses 0.6 dB
at most at 3.1 GHz} 720 20 0 0 0.2 0.2 {}
T {estimated wire loads} 520 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 330 -40 0 0 {name=Cwg model=cparasitic C=8f spiceprefix=X}
T {gate wiring and the
Metal5 plate of Cin} 220 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 30 0 0 {name=Cwfs model=cparasitic C=5f spiceprefix=X}
T {source strap} 500 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 180 0 0 {name=Cwout model=cparasitic C=20f spiceprefix=X}
T {Metal5 plate of
Cout, 2700 um2} 800 220 0 0 0.2 0.2 {}
C {title.sym} -260 460 0 0 {name=l1 author="Limba, source-follower buffer"}
