v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -380 800 -380 {}
N -300 320 800 320 {}
N -300 160 -20 160 {}
N -20 70 -20 160 {}
N -20 -140 -20 10 {}
N -20 -140 440 -140 {}
N 440 -140 800 -140 {}
N 440 -380 440 -350 {}
N 440 -290 440 -250 {}
N 440 -250 800 -250 {}
N 440 -250 440 -225 {}
N 440 -165 440 -140 {}
N 20 40 120 40 {}
N 120 40 240 40 {}
N 120 40 120 80 {}
N 120 140 120 320 {}
N 300 40 470 40 {}
N 470 40 540 40 {}
N 540 40 800 40 {}
N 470 40 470 100 {}
N 470 100 500 100 {}
N 540 40 540 70 {}
N 540 130 540 180 {}
N 540 240 540 320 {}
C {iopin.sym} -300 160 0 1 {name=p1 lab=rfin}
C {iopin.sym} 800 -140 0 0 {name=p2 lab=d1}
C {iopin.sym} 800 -250 0 0 {name=p3 lab=x}
C {iopin.sym} 800 40 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -380 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p6 lab=vss}
T {common-gate device} -280 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 40 0 1 {name=M1
l=0.13u
w=10u
ng=2
m=10
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 40 0 0 {name=p10 lab=vss}
T {20 fingers of 5 um in ten 2-finger RF cells:
gm near 29 mS at 3.3 mA, and the kit's fixed
gate resistance of each cell is shared ten
ways, which buys 1.5 dB of NF} -280 -30 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 40 0 0 {name=p8 lab=g1}
T {replica bias} 440 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=Mr1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 100 0 1 {name=p14 lab=vss}
T {one finger of M1's row:
0.16 mA sets 3.3 mA} 620 80 0 0 0.2 0.2 {}
C {lab_wire.sym} 540 160 0 0 {name=p13 lab=sr1}
C {sg13g2_pr/rppd.sym} 540 210 0 0 {name=Rr1
w=0.5e-6
l=0.52e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=407
}
T {400 ohm of rppd at its shortest, where a third is
contact resistance: nearly flat over temperature and
7% over process, as the coil's own 26 ohm is flat.
20 times Ls's 26 ohm less 22%, which offsets the
replica's lower Vds and centres M1 at 20 times 0.16 mA} 580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 40 1 0 {name=Rg1
w=0.5e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=500
}
T {about 500 ohm: keeps
the bias RC near 2.5 ns} 220 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 110 0 0 {name=Cg1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
T {5 pF: 10 ohm of gate
reactance at 3.1 GHz} 130 180 0 0 0.2 0.2 {}
T {drain load damping} 480 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 440 -195 2 0 {name=Rd1
w=1e-6
l=37.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.76k
}
T {10 kohm across L1: only trims the upper resonance,
since heavier damping costs NF at 10.6 GHz} 480 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -320 2 0 {name=Rd2
w=2e-6
l=2.33e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=337
}
T {340 ohm across L2: holds the load
near rds at the lower resonance} 480 -310 0 0 0.2 0.2 {}
T {gain step} 1000 -440 0 0 0.3 0.3 {}
C {iopin.sym} 1000 -380 0 1 {name=p7 lab=lo}
C {iopin.sym} 1000 -350 0 1 {name=psg lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=Mdp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=Mdn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -300 0 0 {name=p20 lab=lo}
C {lab_pin.sym} 1080 -180 0 0 {name=p21 lab=lo}
C {lab_pin.sym} 1120 -330 0 1 {name=p22 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 1120 -150 0 1 {name=p24 lab=sg}
C {lab_pin.sym} 1120 -180 0 1 {name=p25 lab=vss}
N 1120 -270 1120 -210 {}
N 1120 -240 1200 -240 {}
C {lab_wire.sym} 1160 -240 0 0 {name=p26 lab=shunt_g}
T {driver: lo high pulls the
shunt gates to sg} 1000 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=Msd1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -300 0 0 {name=p27 lab=shunt_g}
C {lab_pin.sym} 1420 -330 0 1 {name=p28 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=p30 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=Msx
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -120 0 0 {name=p31 lab=shunt_g}
C {lab_pin.sym} 1420 -150 0 1 {name=p32 lab=vdd}
C {lab_pin.sym} 1420 -120 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 1420 -90 0 1 {name=p34 lab=x}
T {5 um in two fingers: its channel is the
shunt, about 0.4 kohm at typical,
and it takes the band edges} 1480 -320 0 0 0.2 0.2 {}
T {12 um in four fingers: takes the low
edge and part of the mid band; wider
fills the low edge past the step's spread} 1480 -140 0 0 0.2 0.2 {}
C {title.sym} -260 480 0 0 {name=l1 author="Limba, common-gate input stage"}
