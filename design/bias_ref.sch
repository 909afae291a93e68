v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M3
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=pmid3}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdd}
T {self-cascode top, 2 um long for the 1:1 ratio} 70 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3B
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=pmid3}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
T {16x the top W/L, so both tops see equal Vds} 70 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MC2
l=1u
w=700u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=nd2}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {3.5x MD: holds nd2 at ng + I R, so M2 sees M1's Vds} 70 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2
l=1u
w=800u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=nd2}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=src}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
T {4x M1: n Vt ln 4 across R1} 70 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 250 0 0 {name=R1
w=0.5e-6
l=125e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=src}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=vss}
T {1.73 kohm, its +3100 ppm/K follows Vt} 70 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -450 0 0 {name=M4
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 730 -450 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 770 -420 0 1 {name=l21 lab=pmid4}
C {lab_pin.sym} 770 -450 0 1 {name=l22 lab=vdd}
T {matches M3} 820 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M4B
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -330 0 1 {name=l23 lab=pmid4}
C {lab_pin.sym} 730 -300 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 770 -270 0 1 {name=l25 lab=ncas}
C {lab_pin.sym} 770 -300 0 1 {name=l26 lab=vdd}
T {matches M3B} 820 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=MD
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -130 0 1 {name=l27 lab=ncas}
C {lab_pin.sym} 730 -100 0 0 {name=l28 lab=ncas}
C {lab_pin.sym} 770 -70 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 770 -100 0 1 {name=l30 lab=vss}
T {as M1, so ncas sits one weak-inversion Vgs above ng} 820 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 50 0 0 {name=M1
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 20 0 1 {name=l31 lab=ng}
C {lab_pin.sym} 730 50 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 770 80 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 770 50 0 1 {name=l34 lab=vss}
T {weak inversion at 25 uA, 1 um long against DIBL} 820 25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -450 0 0 {name=CS
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -480 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 -420 0 0 {name=l36 lab=start}
T {150 fF: the supply ramp lifts start} 1570 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MS
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -280 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 1480 -250 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1520 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 -250 0 1 {name=l40 lab=vss}
T {start-up, small since it only has to pull pg down} 1570 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -50 0 0 {name=MK
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -80 0 1 {name=l41 lab=start}
C {lab_pin.sym} 1480 -50 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 1520 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l44 lab=vss}
T {about 1 uA once ng rises, empties CS in 0.2 us} 1570 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -450 0 0 {name=MPA
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -480 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2230 -450 0 0 {name=l46 lab=pga}
C {lab_pin.sym} 2270 -420 0 1 {name=l47 lab=pda}
C {lab_pin.sym} 2270 -450 0 1 {name=l48 lab=vdd}
T {unit of MOCG and MOCAS, wide for a low Vdsat} 2320 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 0 0 {name=MCA
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -330 0 1 {name=l49 lab=pda}
C {lab_pin.sym} 2230 -300 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 2270 -270 0 1 {name=l51 lab=pga}
C {lab_pin.sym} 2270 -300 0 1 {name=l52 lab=pda}
T {sized so pda sits near the cg and cas replicas} 2320 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -100 0 0 {name=MCNA
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -130 0 1 {name=l53 lab=pga}
C {lab_pin.sym} 2230 -100 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 2270 -70 0 1 {name=l55 lab=nda}
C {lab_pin.sym} 2270 -100 0 1 {name=l56 lab=vss}
T {as MD, so nda sits at ng and MNA sees M1's Vds} 2320 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 50 0 0 {name=MNA
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2270 20 0 1 {name=l57 lab=nda}
C {lab_pin.sym} 2230 50 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 2270 80 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2270 50 0 1 {name=l60 lab=vss}
T {1:1 copy of M1} 2320 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -450 0 0 {name=MPB
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -480 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2980 -450 0 0 {name=l62 lab=pgb}
C {lab_pin.sym} 3020 -420 0 1 {name=l63 lab=pdb}
C {lab_pin.sym} 3020 -450 0 1 {name=l64 lab=vdd}
T {unit of MOBUF, wide for a low Vdsat} 3070 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MCB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -330 0 1 {name=l65 lab=pdb}
C {lab_pin.sym} 2980 -300 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 3020 -270 0 1 {name=l67 lab=pgb}
C {lab_pin.sym} 3020 -300 0 1 {name=l68 lab=pdb}
T {narrow, so pdb sits near the buffer replica (0.9 V)} 3070 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MCNB
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -130 0 1 {name=l69 lab=pgb}
C {lab_pin.sym} 2980 -100 0 0 {name=l70 lab=ncas}
C {lab_pin.sym} 3020 -70 0 1 {name=l71 lab=ndb}
C {lab_pin.sym} 3020 -100 0 1 {name=l72 lab=vss}
T {as MD, so ndb sits at ng and MNB sees M1's Vds} 3070 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 50 0 0 {name=MNB
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 20 0 1 {name=l73 lab=ndb}
C {lab_pin.sym} 2980 50 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 3020 80 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3020 50 0 1 {name=l76 lab=vss}
T {1:1 copy of M1} 3070 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -450 0 0 {name=MOCG
l=0.5u
w=130u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -480 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3730 -450 0 0 {name=l78 lab=pga}
C {lab_pin.sym} 3770 -420 0 1 {name=l79 lab=ib_cg}
C {lab_pin.sym} 3770 -450 0 1 {name=l80 lab=vdd}
T {6.5x MPA: 0.16 mA} 3820 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -250 0 0 {name=MOCAS
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -280 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3730 -250 0 0 {name=l82 lab=pga}
C {lab_pin.sym} 3770 -220 0 1 {name=l83 lab=ib_cas}
C {lab_pin.sym} 3770 -250 0 1 {name=l84 lab=vdd}
T {16x MPA: 0.41 mA} 3820 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -50 0 0 {name=MOBUF
l=0.5u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -80 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3730 -50 0 0 {name=l86 lab=pgb}
C {lab_pin.sym} 3770 -20 0 1 {name=l87 lab=ib_buf}
C {lab_pin.sym} 3770 -50 0 1 {name=l88 lab=vdd}
T {16x MPB: 0.40 mA, wide since its replica leaves 0.18 V} 3820 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 150 0 0 {name=MOG3
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 120 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3730 150 0 0 {name=l91 lab=pga}
C {lab_pin.sym} 3770 180 0 1 {name=l92 lab=ib_g3}
C {lab_pin.sym} 3770 150 0 1 {name=l93 lab=vdd}
T {2x MPA: 50 uA for the cascode gate stack. It leaves saturation when the stack reaches vdd} 3820 125 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=ib_cg}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=ib_cas}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=ib_buf}
C {iopin.sym} -300 -340 0 0 {name=p6 lab=ib_g3}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=vss}
T {Weak-inversion beta multiplier with PMOS outputs for the stage replicas} -300 -650 0 0 0.3 0.3 {}
