v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=sg}
C {iopin.sym} -200 -660 0 1 {name=p2 lab=ib}
C {iopin.sym} -200 -620 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 -580 0 1 {name=p4 lab=vss}
T {reference and replica} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MN0
l=8u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -380 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vss}
T {reference diode: 5 uA from bias_ref (ib_sg),
2 units of 1.5/8 um} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNR
l=8u
w=21u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 20 -160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=rep}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {replica sink, 7x MN0 (35 uA). Long and wide at
0.3 V overdrive: 0.30 mV Vt sigma, 0.2% of current} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNS
l=8u
w=21u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 20 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=res}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=vss}
T {reference sink, the same as MNR,
drawn beside it} 90 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MREP
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 280 0 0 {name=l13 lab=sg}
C {lab_pin.sym} 20 280 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=rep}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=vdd}
T {replica: one finger of Mso2 (3.2/0.13 um).
At 35 uA it sits 27 mV below vdd, not 100 mV,
to keep the cell under 0.2 mA at fast_cold.
d1 and x sit at 0 V and o2 near 0.1 V} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RREF
w=2e-6
l=5.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=735
}
C {lab_pin.sym} 0 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l18 lab=res}
T {target: 735 ohm, so Mso2 sits at 1.13 times
its typical resistance with the gates at vss
(31 ohm) for a step near 13 dB at typical,
and sg rests at 0.12 V, clear of the floor.
2 um wide for matching} 90 460 0 0 0.2 0.2 {}
T {folded cascode} 860 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=MI1
l=10u
w=72u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -380 0 0 {name=l19 lab=rep}
C {lab_pin.sym} 920 -380 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 920 -410 0 1 {name=l21 lab=f1}
C {lab_pin.sym} 920 -350 0 1 {name=l22 lab=tail}
T {input pair, 10 uA each: 720 um2 each, 0.21 mV
offset sigma for the pair (3.9 mV um per device)} 990 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=MI2
l=10u
w=72u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -160 0 0 {name=l23 lab=res}
C {lab_pin.sym} 920 -160 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 920 -190 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 920 -130 0 1 {name=l26 lab=tail}
T {the pair's other half, on the rppd} 990 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MT
l=8u
w=12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 60 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 920 60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 920 90 0 1 {name=l30 lab=vss}
T {tail, 20 uA (8 units)} 990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 280 0 0 {name=MF1
l=4u
w=48u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 280 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 920 280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 310 0 1 {name=l33 lab=f1}
C {lab_pin.sym} 920 250 0 1 {name=l34 lab=vdd}
T {fold sources, 15 uA: long and at high overdrive,
so their mismatch adds 0.08 mV at the input} 990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MF2
l=4u
w=48u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 500 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 920 500 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 920 530 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 920 470 0 1 {name=l38 lab=vdd}
T {} 990 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=MC1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 720 0 0 {name=l39 lab=pc}
C {lab_pin.sym} 920 720 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l41 lab=out1}
C {lab_pin.sym} 920 690 0 1 {name=l42 lab=f1}
T {cascodes, 5 uA} 990 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=MC2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 940 0 0 {name=l43 lab=pc}
C {lab_pin.sym} 920 940 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 920 970 0 1 {name=l45 lab=mg}
C {lab_pin.sym} 920 910 0 1 {name=l46 lab=f2}
T {} 990 900 0 0 0.2 0.2 {}
T {mirror load and bias} 1760 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -380 0 0 {name=ML1
l=16u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -380 0 0 {name=l47 lab=mg}
C {lab_pin.sym} 1820 -380 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1820 -410 0 1 {name=l49 lab=mg}
C {lab_pin.sym} 1820 -350 0 1 {name=l50 lab=vss}
T {mirror load: 128 um2 each at 5 uA, about 0.07 mV
at the input. out1 stays above its Vdsat} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=ML2
l=16u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -160 0 0 {name=l51 lab=mg}
C {lab_pin.sym} 1820 -160 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1820 -190 0 1 {name=l53 lab=out1}
C {lab_pin.sym} 1820 -130 0 1 {name=l54 lab=vss}
T {} 1890 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNB
l=8u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 60 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 1820 60 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l57 lab=pc}
C {lab_pin.sym} 1820 90 0 1 {name=l58 lab=vss}
T {bias branch, 10 uA (4 units)} 1890 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=MPB
l=4u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 280 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 1820 280 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1820 310 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 1820 250 0 1 {name=l62 lab=vdd}
T {unit of MF1, MF2 and MP2} 1890 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RPC
w=0.5e-6
l=5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.7k
}
C {lab_pin.sym} 1800 470 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 1800 530 0 1 {name=l64 lab=pc}
T {2.7 kohm at 10 uA: the cascode gates sit 30 mV
under pb, so the pair keeps 0.19 V at fast_hot_high
(1.32 V, 85 C). MF1 and MF2 keep 0.11 V at slow_cold,
where the loop rests near its floor} 1890 460 0 0 0.2 0.2 {}
T {output stage} 2660 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -380 0 0 {name=MP2
l=4u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 -380 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 2720 -380 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2720 -350 0 1 {name=l67 lab=sg}
C {lab_pin.sym} 2720 -410 0 1 {name=l68 lab=vdd}
T {output pull-up, 20 uA} 2790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=MN2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 -160 0 0 {name=l69 lab=out1}
C {lab_pin.sym} 2720 -160 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2720 -190 0 1 {name=l71 lab=sg}
C {lab_pin.sym} 2720 -130 0 1 {name=l72 lab=vss}
T {output: narrow and 1 um long, so out1 sits at
0.25 V or more (fast_hot_high), where ML2 stays in
saturation and the first stage keeps its gain.
The floor comes from MFL} 2790 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 60 0 0 {name=CC
model=cap_cmim
w=24e-6
l=24e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 30 0 1 {name=l73 lab=cz}
C {lab_pin.sym} 2700 90 0 1 {name=l74 lab=sg}
T {Miller compensation, 0.86 pF, for 66 deg at fast_cold
with the larger CL. Bottom plate on sg,
which already carries CL} 2790 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 500 0 0 {name=RZ
w=0.5e-6
l=130e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=66.94k
}
C {lab_pin.sym} 2700 470 0 1 {name=l75 lab=out1}
C {lab_pin.sym} 2700 530 0 1 {name=l76 lab=cz}
T {67 kohm, over 1/gm of MN2: puts the
compensation zero in the left half plane} 2790 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 280 0 0 {name=CL
model=cap_cmim
w=127e-6
l=127e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 250 0 1 {name=l77 lab=sg}
C {lab_pin.sym} 2700 310 0 1 {name=l78 lab=vss}
T {reservoir, 24 pF: the gates take about 0.16 pC at each
change, a kick of about 6 mV that the loop brings back
within 4 mV by the end of the mode bench's window} 2790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 720 0 0 {name=CPB
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 690 0 1 {name=l79 lab=pb}
C {lab_pin.sym} 1800 750 0 1 {name=l80 lab=vss}
T {start-up, 3 pF: holds pb down while a fast ramp
rises, so the PMOS sources are on when ib arrives.
MNB alone pulls 6 pF of gates 0.5 V in 0.3 us} 1890 680 0 0 0.2 0.2 {}
T {floor and clamp} 3560 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -380 0 0 {name=MSN
l=1u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 -380 0 0 {name=l81 lab=out1}
C {lab_pin.sym} 3620 -380 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 3620 -410 0 1 {name=l83 lab=ps}
C {lab_pin.sym} 3620 -350 0 1 {name=l84 lab=vss}
T {sense: MN2's length and a twentieth of its
width, so it carries MN2's current over 20
and its threshold follows MN2's} 3690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -160 0 0 {name=MSP
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 -160 0 0 {name=l85 lab=ps}
C {lab_pin.sym} 3620 -160 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3620 -130 0 1 {name=l87 lab=ps}
C {lab_pin.sym} 3620 -190 0 1 {name=l88 lab=vdd}
T {diode of the 1:1 mirror, small so that ps
stays fast at 1 uA} 3690 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 60 0 0 {name=MSM
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 60 0 0 {name=l89 lab=ps}
C {lab_pin.sym} 3620 60 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3620 90 0 1 {name=l91 lab=fl}
C {lab_pin.sym} 3620 30 0 1 {name=l92 lab=vdd}
T {copies MSN's current into RF1 and RF2} 3690 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 280 0 0 {name=RF1
w=0.5e-6
l=72e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=37.1k
}
C {lab_pin.sym} 3600 250 0 1 {name=l93 lab=fl}
C {lab_pin.sym} 3600 310 0 1 {name=l94 lab=fk}
T {92.7 kohm with RF2: fl is 0.17 V at out1's
operating point and 0.71 V at the floor,
the exponential of MSN giving the gain} 3690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 500 0 0 {name=RF2
w=0.5e-6
l=108e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=55.6k
}
C {lab_pin.sym} 3600 470 0 1 {name=l95 lab=fk}
C {lab_pin.sym} 3600 530 0 1 {name=l96 lab=vss}
T {fk at 0.6 of fl, so MCL takes hold only
once MFL is fully on} 3690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 720 0 0 {name=MFL
l=0.13u
w=45u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 720 0 0 {name=l97 lab=fl}
C {lab_pin.sym} 3620 720 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3620 690 0 1 {name=l99 lab=sg}
C {lab_pin.sym} 3620 750 0 1 {name=l100 lab=vss}
T {floor pull-down: holds sg under 1 mV against
MP2 at fl of 0.7 V, and draws 42 nA at 0.17 V} 3690 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 940 0 0 {name=MCL
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 940 0 0 {name=l101 lab=fk}
C {lab_pin.sym} 3620 940 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3620 910 0 1 {name=l103 lab=out1}
C {lab_pin.sym} 3620 970 0 1 {name=l104 lab=vss}
T {out1 clamp: narrow, so it sinks the first
stage's 0.5 to 1 uA only at fk over 0.4 V.
1 nA at out1's operating point} 3690 900 0 0 0.2 0.2 {}
C {title.sym} -160 1200 0 0 {name=l0 author="Limba, gate level of the gain-step shunts"}
