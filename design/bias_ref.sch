v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -520 -20 -520 {}
N -20 -520 320 -520 {}
N 320 -520 750 -520 {}
N 750 -520 1170 -520 {}
N 1170 -520 1670 -520 {}
N 1670 -520 2170 -520 {}
N 2170 -520 2420 -520 {}
N 2420 -520 2670 -520 {}
N 2670 -520 2920 -520 {}
N 2920 -520 3000 -520 {}
N -400 160 -20 160 {}
N -20 160 320 160 {}
N 320 160 750 160 {}
N 750 160 920 160 {}
N 920 160 1170 160 {}
N 1170 160 1670 160 {}
N 1670 160 1750 160 {}
N -20 -520 -20 -470 {}
N -20 -410 -20 -370 {}
N -20 -310 -20 -270 {}
N -20 -270 -20 -230 {}
N -20 -170 -20 -90 {}
N -20 -30 -20 10 {}
N -20 70 -20 160 {}
N 320 -520 320 -470 {}
N 320 -410 320 -370 {}
N 320 -310 320 -260 {}
N 320 -260 320 -230 {}
N 320 -170 320 -120 {}
N 320 -120 320 -90 {}
N 320 -30 320 160 {}
N 20 -440 150 -440 {}
N 150 -440 280 -440 {}
N 20 -340 150 -340 {}
N 150 -340 280 -340 {}
N 150 -440 150 -340 {}
N 150 -340 150 -270 {}
N -20 -270 150 -270 {}
N 20 -200 250 -200 {}
N 250 -200 280 -200 {}
N 250 -260 250 -200 {}
N 250 -260 320 -260 {}
N 20 -60 250 -60 {}
N 250 -60 280 -60 {}
N 250 -120 250 -60 {}
N 250 -120 320 -120 {}
N 750 -520 750 -430 {}
N 750 -370 750 -200 {}
N 750 -200 750 -90 {}
N 750 -200 880 -200 {}
N 750 -30 750 160 {}
N 920 -170 920 160 {}
N 920 -230 920 -280 {}
N 1170 -520 1170 -470 {}
N 1170 -410 1170 -370 {}
N 1170 -310 1170 -230 {}
N 1170 -170 1170 -90 {}
N 1170 -30 1170 160 {}
N 1670 -520 1670 -470 {}
N 1670 -410 1670 -370 {}
N 1670 -310 1670 -230 {}
N 1670 -170 1670 -90 {}
N 1670 -30 1670 160 {}
N 2170 -520 2170 -470 {}
N 2170 -410 2170 -100 {}
N 2170 -100 3150 -100 {}
N 2420 -520 2420 -470 {}
N 2420 -410 2420 -160 {}
N 2420 -160 3150 -160 {}
N 2670 -520 2670 -470 {}
N 2670 -410 2670 -220 {}
N 2670 -220 3150 -220 {}
N 2920 -520 2920 -470 {}
N 2920 -410 2920 -280 {}
N 2920 -280 3150 -280 {}
N 3000 -520 3070 -520 {}
N 3070 -520 3070 -470 {}
N 3070 -410 3070 -340 {}
N 3070 -340 3150 -340 {}
C {iopin.sym} 3150 -100 0 0 {name=p1 lab=ib_cg}
C {iopin.sym} 3150 -160 0 0 {name=p2 lab=ib_cas}
C {iopin.sym} 3150 -220 0 0 {name=p3 lab=ib_buf}
C {iopin.sym} 3150 -280 0 0 {name=p4 lab=ib_g3}
C {iopin.sym} 3150 -340 0 0 {name=p7 lab=ib_sg}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p6 lab=vss}
T {Weak-inversion beta multiplier with PMOS outputs for the stage replicas} -380 -680 0 0 0.3 0.3 {}
T {beta multiplier} -380 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 1 {name=M3
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=vdd}
T {self-cascode top, 2 um long for the 1:1 ratio} -380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 1 {name=M3B
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=vdd}
T {16x the top W/L, so both tops see equal Vds} -380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 1 {name=MC2
l=1u
w=700u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
T {3.5x MD: holds nd2 at ng + I R,
so M2 sees M1's Vds} -380 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 1 {name=M2
l=1u
w=800u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=vss}
T {4x M1: n Vt ln 4 across R1} -380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -20 40 0 0 {name=R1
w=0.5e-6
l=125e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=1.73k
}
T {1.73 kohm, its +3100 ppm/K follows Vt} -380 20 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 -390 0 0 {name=l5 lab=pmid3}
C {lab_wire.sym} -20 -130 0 0 {name=l6 lab=nd2}
C {lab_wire.sym} -20 -10 0 0 {name=l7 lab=src}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=M4
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -440 0 1 {name=l8 lab=vdd}
T {matches M3} 420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=M4B
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -340 0 1 {name=l9 lab=vdd}
T {matches M3B} 420 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MD
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -200 0 1 {name=l10 lab=vss}
T {as M1, so ncas sits one
weak-inversion Vgs above ng} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M1
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -60 0 1 {name=l11 lab=vss}
T {weak inversion at 25 uA,
1 um long against DIBL} 420 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 -390 0 0 {name=l12 lab=pmid4}
C {lab_wire.sym} 80 -270 0 0 {name=l13 lab=pg}
C {lab_wire.sym} 100 -200 0 0 {name=l14 lab=ncas}
C {lab_wire.sym} 100 -60 0 0 {name=l15 lab=ng}
T {start-up} 700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=CS
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
T {150 fF: the supply ramp lifts start} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MS
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l17 lab=pg}
T {start-up, small since it
only has to pull pg down} 1000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -60 0 0 {name=MK
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 750 -60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 710 -60 0 0 {name=l19 lab=ng}
T {about 1 uA once ng rises,
empties CS in 0.2 us} 780 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 820 -200 0 0 {name=l20 lab=start}
T {mirror references} 1130 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -440 0 0 {name=MPA
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -440 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1130 -440 0 0 {name=l22 lab=pga}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -340 0 0 {name=MCA
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -340 0 1 {name=l23 lab=pda}
C {lab_pin.sym} 1130 -340 0 0 {name=l24 lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -200 0 0 {name=MCNA
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1130 -200 0 0 {name=l26 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -60 0 0 {name=MNA
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1130 -60 0 0 {name=l28 lab=ng}
C {lab_wire.sym} 1170 -390 0 0 {name=l29 lab=pda}
C {lab_wire.sym} 1170 -270 0 0 {name=l30 lab=pga}
C {lab_wire.sym} 1170 -130 0 0 {name=l31 lab=nda}
T {unit of MOCG and MOCAS,
wide for a low Vdsat} 1260 -480 0 0 0.2 0.2 {}
T {sized so pda sits near
the cg and cas replicas} 1260 -380 0 0 0.2 0.2 {}
T {as MD, so nda sits at ng
and MNA sees M1's Vds} 1260 -250 0 0 0.2 0.2 {}
T {1:1 copy of M1} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -440 0 0 {name=MPB
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -440 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1630 -440 0 0 {name=l33 lab=pgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -340 0 0 {name=MCB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -340 0 1 {name=l34 lab=pdb}
C {lab_pin.sym} 1630 -340 0 0 {name=l35 lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -200 0 0 {name=MCNB
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1630 -200 0 0 {name=l37 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -60 0 0 {name=MNB
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -60 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1630 -60 0 0 {name=l39 lab=ng}
C {lab_wire.sym} 1670 -390 0 0 {name=l40 lab=pdb}
C {lab_wire.sym} 1670 -270 0 0 {name=l41 lab=pgb}
C {lab_wire.sym} 1670 -130 0 0 {name=l42 lab=ndb}
T {unit of MOBUF,
wide for a low Vdsat} 1760 -480 0 0 0.2 0.2 {}
T {narrow, so pdb sits near
the buffer replica (0.9 V)} 1760 -380 0 0 0.2 0.2 {}
T {as MD, so ndb sits at ng
and MNB sees M1's Vds} 1760 -250 0 0 0.2 0.2 {}
T {1:1 copy of M1} 1760 -110 0 0 0.2 0.2 {}
T {output mirrors} 2130 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -440 0 0 {name=MOCG
l=0.5u
w=130u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2170 -440 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2130 -440 0 0 {name=l44 lab=pga}
T {6.5x MPA: 0.16 mA} 2190 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -440 0 0 {name=MOCAS
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -440 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2380 -440 0 0 {name=l46 lab=pga}
T {16x MPA: 0.41 mA} 2440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -440 0 0 {name=MOBUF
l=0.5u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2670 -440 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2630 -440 0 0 {name=l48 lab=pgb}
T {16x MPB: 0.40 mA, wide
since its replica leaves 0.18 V} 2690 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -440 0 0 {name=MOG3
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -440 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2880 -440 0 0 {name=l50 lab=pga}
T {2x MPA: 50 uA for the cascode
gate stack. It leaves saturation
when the stack reaches vdd} 2940 -390 0 0 0.2 0.2 {}
C {title.sym} -360 360 0 0 {name=l0 author="Limba, bias reference"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -440 0 0 {name=MOSG
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3070 -440 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3030 -440 0 0 {name=l91 lab=pga}
T {0.2x MPA: 5 uA for
step_bias's reference} 3090 -400 0 0 0.2 0.2 {}
N 640 -250 640 -200 {}
N 640 -200 750 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -280 0 0 {name=MLK
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -280 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 640 -280 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 640 -310 0 1 {name=l94 lab=vdd}
T {always on, about 0.1 uA: lifts start
at DC while ng is low, so the dead
state is no operating point. MK sinks
it once ng rises} 480 -250 0 0 0.2 0.2 {}
