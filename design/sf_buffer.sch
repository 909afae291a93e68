v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=o2}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=fs}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=rfout}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=Cin
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -230 0 0 {name=p7 lab=o2}
C {lab_pin.sym} 300 -170 0 0 {name=p8 lab=g}
T {0.73 pF, ten times the load on g. More buys little gain and slows the bias} 340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=Msf
l=0.13u
w=80u
ng=20
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=g}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=fs}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=vss}
T {20 fingers of 4 um, gm near 45 mS at 8 mA. Wider fingers add more Cgd at o2 than they add gain} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrep
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=p13 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p15 lab=sr}
C {lab_pin.sym} 20 0 0 0 {name=p16 lab=vss}
T {one finger of Msf's row: 0.4 mA sets 8 mA} -220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 150 0 0 {name=Rrep
w=2.27e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 120 0 0 {name=p17 lab=sr}
C {lab_pin.sym} 20 180 0 0 {name=p18 lab=vss}
T {88 ohm of rppd at its shortest, flat like Lf's 5.1 ohm: 20 times that
less 14%, which offsets the replica's lower Vds} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rbias
w=0.5e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=p19 lab=ib}
C {lab_pin.sym} 200 30 0 0 {name=p20 lab=g}
T {4 kohm, bias RC of 4.1 ns at worst} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cout
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 0 {name=p21 lab=fs}
C {lab_pin.sym} 700 30 0 0 {name=p22 lab=rfout}
T {4.1 pF, loses 0.6 dB at most at 3.1 GHz} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwg model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=p23 lab=g}
C {lab_pin.sym} 300 230 0 0 {name=p24 lab=vss}
T {gate wiring and the Metal5 plate of Cin} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=Cwfs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=p25 lab=fs}
C {lab_pin.sym} 500 230 0 0 {name=p26 lab=vss}
T {source strap} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=Cwout model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=p27 lab=rfout}
C {lab_pin.sym} 700 230 0 0 {name=p28 lab=vss}
T {Metal5 plate of Cout, 2700 um2} 740 190 0 0 0.2 0.2 {}
