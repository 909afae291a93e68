# step_bias

step_bias drives sg, the low rail of the gain step's shunt drivers. With lo high the drivers in cg_stage and cas_stage pass sg to the gates of the PMOS shunts (Msd1 and Msx on d1 and x, Mso2 on o2), so sg sets the shunts' overdrive in low gain. With the gates pulled to vss the shunts' resistance follows vdd, mobility and threshold, and the step moves over the corners (doc/notes/gain_step.md). step_bias instead holds one replica finger of the shunts at the resistance of an rppd resistor.

## Replica loop

MREP is one finger of Mso2 (3.2/0.13 um) with its gate on sg. MNR sinks 35 uA through it, and MNS sinks the same current through RREF, a 701 ohm rppd. The loop drives sg until the drop across MREP (rep below vdd) equals the drop across RREF (res below vdd), so the shunts' channel resistance tracks rppd. The current comes from bias_ref's ib_sg output (5 uA into the diode MN0) and is mirrored up seven times.

The replica drop is only about 27 mV, which keeps the cell under 0.2 mA at fast_cold, and it changes little with sg. An offset at the input therefore appears in sg many times over, so the input pair MI1 and MI2 is large (720 um2 each) and the first stage is a folded cascode whose mirror load (ML1, ML2) and fold sources (MF1, MF2) add little offset of their own. The second stage is MP2, a 20 uA pull-up, and MN2, which pulls sg down. At typical MN2 sits in triode at sg near 70 mV with out1 at 0.28 V, just over its threshold. CC with RZ in series compensates the loop (Miller, with the zero in the left half plane), and CL, 12.2 pF on sg, takes the shunts' gate charge at each edge of lo with a kick of under 10 mV.

At the slow corners even a gate at vss leaves the shunts above the rppd target, so the loop rests at its floor with sg near 1 mV. Its gain there stays under 1 at every frequency, and the loop bench prints a phase margin of 180 deg and says so in a note.

## Floor and clamp

The first stage integrates. Whenever the target for sg is below zero (at the slow corners, and at every corner while the supply ramps), it drives out1 as high as it can, to about 0.8 V, because MN2 alone needs that much gate to hold 20 uA at 1 mV. When the target comes back above zero the error at the input is only about 2 mV, and out1 took over 1 us to walk back down to 0.28 V. Before this section was added, the start-up bench read 1.65 and 1.82 us at typical for the two ramps and up to 2.63 us under mismatch (`signoff sim signoff/lna.toml startup --corner typical --schematic`, doc/notes/step_bias_windup.md).

The floor and clamp devices keep out1 within about 0.1 to 0.2 V of its operating point instead. MSN has MN2's length and its gate on out1, so it follows MN2's threshold, and MSP and MSM copy its current into RF1 and RF2 (92.7 kohm in all). The voltage fl on top of the pair is therefore exponential in out1. It is 0.17 V at out1's operating point and 0.71 V once out1 is 0.1 to 0.2 V higher. fl drives MFL, a wide pull-down on sg, which takes over from MN2 and holds sg under 1 mV. fk, the tap at 0.6 of fl, drives MCL, a narrow device that sinks the first stage's push from out1 and so stops the wind-up. Because fk is a fraction of fl, MCL takes hold only once MFL is fully on, and the floor stays as low as before.

The path is continuous, with no switching threshold and no hysteresis. A target between the floor and about 20 mV therefore gives a steady sg in between, without a limit cycle. With vdd at 1.11 to 1.15 V at typical the loop bench reads sg from 7.6 to 26.1 mV, with the loop gain under 1 up to 1.13 V and 111.6 deg or more of margin above it, and the start-up bench settles at every point within 0.33 to 1.07 us (`signoff sim signoff/lna.toml loop --corner typical --schematic --samples 0 --at vdd=1.11,1.12,1.13,1.14,1.15`, and the same for startup with `--at ramp=100n,10u`, schematic). At the operating points of typical and fast_cold the path draws 3.3 to 3.6 uA from vdd, MFL carries 42 nA or less and MCL 1 nA or less, and sg moves by 0.2 mV at typical.

Operating points, printed from the loop bench's deck (`signoff sim signoff/lna.toml loop --corner X --schematic`, operating point with the internal nodes added, schematic):

| Corner | out1 | fl | fk | sg | MFL | MCL |
|---|---|---|---|---|---|---|
| typical | 0.279 V | 0.168 V | 0.101 V | 70.1 mV | 42 nA | 1.0 nA |
| slow_cold | 0.456 V | 0.714 V | 0.428 V | 0.98 mV | 16.8 uA | 1.05 uA |
| slow_hot | 0.391 V | 0.710 V | 0.426 V | 0.90 mV | 16.2 uA | 0.51 uA |
| fast_cold | 0.271 V | 0.142 V | 0.085 V | 329.7 mV | 15 nA | 0.6 nA |

Before the floor and clamp were added, the same deck put out1 at 0.789 V at slow_cold and 0.853 V at slow_hot.

## Start-up

When the supply ramps in 100 ns, pb starts near vdd with every PMOS source off, and MNB's 10 uA has to pull the gates on pb (768 um2, roughly 6 pF) down by 0.5 V, which takes about 0.3 us. The first stage then woke up late and unevenly, its tail node and mirror gate last, while MP2 had already lifted sg. CPB, about 3 pF from pb to vss, holds pb down while the supply rises, so the sources are on by the time ib arrives. With the floor and clamp already in place, CPB took the 100 ns start-up at typical from 1.20 to 0.74 us (startup bench, schematic). It carries no DC current. With the 10 us ramp it also shortened typical, from 1.26 to 1.12 us, and lengthened fast_cold, from 1.02 to 1.13 us, where sg follows vdd to the end of the ramp.

## Schematic

![step_bias schematic](schematics/step_bias.svg)

The picture is written by `make schematics` from design/step_bias.sch. The columns are, from the left, the reference and replica, the folded cascode, the mirror load and bias with CPB, the output stage, and the floor and clamp. The R= beside each resistor is the kit symbol's nominal for the drawn w and l, shown for reading only.

## Ports

| Port | Connects to |
|---|---|
| sg | output, the low rail of the shunt drivers (Mdn's sources) in cg_stage and cas_stage |
| ib | 5 uA sourced by bias_ref (ib_sg) into MN0 |
| vdd, vss | supply |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| MN0 | sg13_lv_nmos | 3/8 um, 2 fingers | reference diode for ib, two units of 1.5/8 um at 2.5 uA each |
| MNR, MNS | sg13_lv_nmos | 21/8 um, 14 fingers each | replica and reference sinks, 35 uA each. Long and wide at 0.3 V overdrive, so 0.30 mV of Vt sigma is 0.2% of the current |
| MREP | sg13_lv_pmos | 3.2/0.13 um, 1 finger | one finger of Mso2. It sits 27 mV below vdd at 35 uA, which keeps the cell's current down |
| RREF | rppd | 2 x 5.14 um, 701 ohm | the target, which puts Mso2 at 1.08 times its typical resistance with the gates at vss. 2 um wide for matching |
| MI1, MI2 | sg13_lv_nmos | 72/10 um, 12 fingers each | input pair at 10 uA each. 720 um2 each gives 0.21 mV offset sigma for the pair (3.9 mV um per device) |
| MT | sg13_lv_nmos | 12/8 um, 8 fingers | tail, 20 uA (8 units) |
| MF1, MF2 | sg13_lv_pmos | 48/4 um, 3 fingers each | fold sources, 15 uA each (1.5 times MPB), long and at high overdrive for matching |
| MC1, MC2 | sg13_lv_pmos | 10/0.5 um, 2 fingers each | cascodes, 5 uA each |
| ML1, ML2 | sg13_lv_nmos | 8/16 um, 1 finger each | mirror load, 128 um2 each at 5 uA, about 0.07 mV at the input. out1 stays above its Vdsat |
| MNB | sg13_lv_nmos | 6/8 um, 4 fingers | bias branch, 10 uA (4 units) |
| MPB | sg13_lv_pmos | 32/4 um, 2 fingers | unit of MF1, MF2 and MP2 at 10 uA |
| RPC | rppd | 0.5 x 23.1 um, 12.0 kohm | sets the cascode gates 0.13 V under pb. MF1 and MF2 keep 0.17 V at slow_cold |
| MP2 | sg13_lv_pmos | 64/4 um, 4 fingers | output pull-up, 20 uA |
| MN2 | sg13_lv_nmos | 40/0.5 um, 8 fingers | output pull-down, 0.6 mS at 20 uA, which takes the shunts' gate charge back in 20 ns |
| CC | cap_cmim | 20 x 20 um, 0.6 pF | Miller compensation. Its bottom plate is on sg, which already carries CL |
| RZ | rppd | 0.5 x 130 um, 66.9 kohm | larger than 1/gm of MN2, so the compensation zero is in the left half plane |
| CL | cap_cmim | 90 x 90 um, 12.2 pF | reservoir. The shunts' gates take 0.16 pC at each change of lo, a kick of under 10 mV |
| CPB | cap_cmim | 45 x 45 um, about 3 pF | holds pb down during a fast supply ramp (Start-up) |
| MSN | sg13_lv_nmos | 2/0.5 um, 1 finger | floor sense with MN2's length, 1.9 uA at out1's operating point and 8 uA at the floor |
| MSP, MSM | sg13_lv_pmos | 2/0.5 um, 1 finger each | 1:1 mirror of MSN into RF1 and RF2, small so that ps stays fast at 1 uA |
| RF1 | rppd | 0.5 x 72 um, 37.1 kohm | upper part of fl's load (92.7 kohm with RF2), sets fl at 0.17 V at the operating point and 0.71 V at the floor |
| RF2 | rppd | 0.5 x 108 um, 55.6 kohm | lower part, puts fk at 0.6 of fl |
| MFL | sg13_lv_nmos | 45/0.13 um, 9 fingers | floor pull-down, holds sg under 1 mV against MP2 with fl at 0.7 V and draws 42 nA at 0.17 V |
| MCL | sg13_lv_nmos | 0.15/1 um, 1 finger | out1 clamp, narrow so that it sinks the first stage's 0.5 to 1 uA only with fk over 0.4 V, and 1 nA at the operating point |

step_bias is not drawn yet. Every figure below is from the schematic.

## Results

The loop bench (tb/loop.spice, written out by tb/loop.tcl) breaks the loop at MREP's gate and loads sg with the drivers and shunts of cg_stage and cas_stage in low gain. It prints the operating point, the loop gain at 10 Hz, the unity-gain frequency and the phase margin, and the cell's supply current including ib. From `signoff sim signoff/lna.toml loop --corner X --schematic`, one corner at a time:

| Corner | sg | Loop gain | Unity gain | Phase margin | Current |
|---|---|---|---|---|---|
| typical | 70.1 mV | 27.4 dB | 1.02 MHz | 83.7 deg | 153 uA |
| slow_cold | 0.98 mV | -33.9 dB | no crossover | 180 deg (printed) | 143 uA |
| slow_hot | 0.90 mV | -43.7 dB | no crossover | 180 deg (printed) | 138 uA |
| fast_cold | 329.7 mV | 47.5 dB | 3.52 MHz | 70.7 deg | 190 uA |

The rows ask for 60 deg or more and 0.2 mA or less.

The start-up bench (tb/startup.spice) ramps the supply through the bond wire with the three stages as loads and lo low. settle_us is the time from the supply at 90% to the last sample at which ib_cg is outside 2% or sg outside 5 mV of its final value. From `signoff sim signoff/lna.toml startup --corner X --schematic`, one corner at a time, with 20 mismatch draws at the 10 us ramp at each corner:

| Corner | 100 ns ramp | 10 us ramp | Mismatch, worst of 20 | Final sg |
|---|---|---|---|---|
| typical | 0.743 us | 1.119 us | 1.321 us (sample 15) | 67.6 mV |
| slow_cold | 0.258 us | 0.230 us | 0.27 us (sample 13) | 0.94 mV |
| slow_hot | 0.351 us | 0 us | 0 us | 0.89 mV |
| fast_cold | 0.304 us | 1.131 us | 1.146 us (sample 12) | 326.3 mV |

The limit is 2 us. At fast_cold with the slow ramp most of the time is the ramp itself, because sg follows vdd there and the supply is still rising for 1 us after it passes 90%. At typical the slow ramp takes the loop through its floor while vdd is under about 1.12 V, and sg then tracks its target up during the rest of the ramp.

The mode bench on the schematic (`signoff sim signoff/lna.toml mode --corner typical,slow_cold,slow_hot,fast_cold --schematic --samples 0`) reads sg_shift_mv of 2.32, 0.006, 0.002 and 1.45 mV at typical, slow_cold, slow_hot and fast_cold against its 5 mV row, and a step at 6 GHz of 12.86, 11.48, 10.61 and 12.97 dB. The sign-off run, which judges the mode bench on the extracted core, was not run for this change.
