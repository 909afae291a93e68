v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=d1}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {common-gate device} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=M1
l=0.13u
w=10u
ng=2
m=10
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=p7 lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=p8 lab=g1}
C {lab_pin.sym} 420 30 0 0 {name=p9 lab=rfin}
C {lab_pin.sym} 420 0 0 0 {name=p10 lab=vss}
T {20 fingers of 5 um in ten 2-finger RF cells: gm near 29 mS at 3.3 mA, and the
kit's fixed gate resistance of each cell is shared ten ways, which buys 1.5 dB of NF} 460 -60 0 0 0.2 0.2 {}
T {replica bias} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=p11 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p13 lab=sr1}
C {lab_pin.sym} 20 0 0 0 {name=p14 lab=vss}
T {one finger of M1's row: 0.16 mA sets 3.3 mA} -220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 150 0 0 {name=Rr1
w=0.5e-6
l=0.52e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 120 0 0 {name=p15 lab=sr1}
C {lab_pin.sym} 20 180 0 0 {name=p16 lab=vss}
T {400 ohm of rppd at its shortest, where a third is contact resistance: nearly flat over
temperature and 7% over process, as the coil's own 26 ohm is flat. 20 times Ls's 26 ohm
less 22%, which offsets the replica's lower Vds and centres M1 at 20 times 0.16 mA} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rg1
w=0.5e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=p17 lab=ib}
C {lab_pin.sym} 200 30 0 0 {name=p18 lab=g1}
T {about 500 ohm: keeps the bias RC near 2.5 ns} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=Cg1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 120 0 0 {name=p19 lab=g1}
C {lab_pin.sym} 200 180 0 0 {name=p20 lab=vss}
T {5 pF: 10 ohm of gate reactance at 3.1 GHz} 240 140 0 0 0.2 0.2 {}
T {drain load damping} 580 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rd1
w=1e-6
l=37.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=p21 lab=d1}
C {lab_pin.sym} 600 30 0 0 {name=p22 lab=x}
T {10 kohm across L1: only trims the upper resonance,
since heavier damping costs NF at 10.6 GHz} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=Rd2
w=2e-6
l=2.33e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 120 0 0 {name=p23 lab=x}
C {lab_pin.sym} 600 180 0 0 {name=p24 lab=vdd}
T {340 ohm across L2: holds the load near rds at the lower resonance} 640 140 0 0 0.2 0.2 {}
