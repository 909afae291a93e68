# step_bias

step_bias drives sg, the low rail of the gain step's shunt drivers. With lo high the drivers in cg_stage and cas_stage pass sg to the gates of the PMOS shunts (Msd1 and Msx on d1 and x, Mso2 on o2), so sg sets the shunts' overdrive in low gain. With the gates pulled to vss the shunts' resistance follows vdd, mobility and threshold, and the step moves over the corners (doc/notes/gain_step.md). step_bias instead holds one replica finger of the shunts at the resistance of an rppd resistor.

## Replica loop

MREP is one finger of Mso2 (3.2/0.13 um) with its gate on sg. MNR sinks 35 uA through it, and MNS sinks the same current through RREF, a 735 ohm rppd. The loop drives sg until the drop across MREP (rep below vdd) equals the drop across RREF (res below vdd), so the shunts' channel resistance tracks rppd. The current comes from bias_ref's ib_sg output (5 uA into the diode MN0) and is mirrored up seven times.

The replica drop is only about 27 mV, which keeps the cell under 0.2 mA at fast_cold, and it changes little with sg. An offset at the input therefore appears in sg many times over, so the input pair MI1 and MI2 is large (720 um2 each) and the first stage is a folded cascode whose mirror load (ML1, ML2) and fold sources (MF1, MF2) add little offset of their own. The second stage is MP2, a 20 uA pull-up, and MN2, which pulls sg down. MN2 is narrow and 1 um long, so out1 sits at 0.25 V or more at every corner where the loop holds, the mirror ML2 stays in saturation and the first stage keeps its gain. The cascode gates sit only 30 mV under pb (RPC), so the fold nodes are high enough for the input pair to keep 0.19 V from drain to source at 1.32 V and 85 C, where its gates sit 30 mV under vdd and its tail is highest. CC with RZ in series compensates the loop (Miller, with the zero in the left half plane), and CL, 24 pF on sg, takes the shunts' gate charge at each edge of lo with a kick of about 6 mV.

RREF puts sg at about 0.12 V at typical. At that level the loop has 34 dB of gain. Nearer the floor the replica's resistance changes little with sg and MN2 leaves saturation, so the gain falls (23 dB with sg at 80 mV). doc/notes/step_bias_range.md gives the sizes that were changed for the crossing fast_hot_high and why.

At the slow corners even a gate at vss leaves the shunts at or above the rppd target, so the loop rests at or near its floor with sg at 2 to 12 mV. Its gain there stays under 1 at every frequency, and the loop bench prints a phase margin of 180 deg and says so in a note.

## Floor and clamp

The first stage integrates. Whenever the target for sg is below zero (at the slow corners, and at every corner while the supply ramps), it drives out1 as high as it can, to about 0.8 V, because MN2 alone needed that much gate to hold 20 uA at 1 mV. When the target comes back above zero the error at the input is only about 2 mV, and out1 took over 1 us to walk back down to 0.28 V. Before this section was added, the start-up bench read 1.65 and 1.82 us at typical for the two ramps and up to 2.63 us under mismatch (`signoff sim signoff/lna.toml startup --corner typical --schematic`, doc/notes/step_bias_windup.md).

The floor and clamp devices keep out1 within about 0.1 to 0.2 V of its operating point instead. MSN has MN2's length and its gate on out1, so it follows MN2's threshold, and MSP and MSM copy its current into RF1 and RF2 (92.7 kohm in all). The voltage fl on top of the pair is therefore exponential in out1. It is 0.13 V at out1's operating point at typical and 0.47 to 0.58 V at the slow corners, where out1 is about 0.2 V higher. fl drives MFL, a wide pull-down on sg, which takes over from MN2 and holds sg at the floor. fk, the tap at 0.6 of fl, drives MCL, a narrow device that sinks the first stage's push from out1 and so stops the wind-up. Because fk is a fraction of fl, MCL takes hold only once MFL is fully on, and the floor stays as low as before.

The path is continuous, with no switching threshold and no hysteresis. A target between the floor and about 20 mV therefore gives a steady sg in between, without a limit cycle. Before the sizes were changed for fast_hot_high (doc/notes/step_bias_range.md), with vdd at 1.11 to 1.15 V at typical the loop bench read sg from 7.6 to 26.1 mV, with the loop gain under 1 up to 1.13 V and 111.6 deg or more of margin above it, and the start-up bench settled at every point within 0.33 to 1.07 us (`signoff sim signoff/lna.toml loop --corner typical --schematic --samples 0 --at vdd=1.11,1.12,1.13,1.14,1.15`, and the same for startup with `--at ramp=100n,10u`, schematic). At the operating points of typical and fast_cold MFL now carries 16 nA or less and MCL 0.5 nA.

Operating points, printed from the loop bench's deck (`signoff sim signoff/lna.toml loop --corner X`, operating point with the internal nodes and the device currents added, schematic):

| Corner | out1 | fl | fk | sg | MN2 | MFL | MCL | Pair's Vds |
|---|---|---|---|---|---|---|---|---|
| typical | 0.323 V | 0.127 V | 0.076 V | 117.3 mV | 22.1 uA | 16 nA | 0.5 nA | 0.244 V |
| slow_cold | 0.506 V | 0.465 V | 0.279 V | 12.1 mV | 16.1 uA | 2.6 uA | 2.1 nA | 0.303 V |
| slow_hot | 0.508 V | 0.581 V | 0.349 V | 2.2 mV | 2.3 uA | 16.0 uA | 213 nA | 0.225 V |
| fast_cold | 0.312 V | 0.136 V | 0.081 V | 360.1 mV | 27.6 uA | 13 nA | 0.5 nA | 0.267 V |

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
| RREF | rppd | 2 x 5.4 um, 735 ohm | the target, which puts Mso2 at 1.13 times its typical resistance with the gates at vss and sg at 0.12 V at typical. 2 um wide for matching |
| MI1, MI2 | sg13_lv_nmos | 72/10 um, 12 fingers each | input pair at 10 uA each. 720 um2 each gives 0.21 mV offset sigma for the pair (3.9 mV um per device) |
| MT | sg13_lv_nmos | 12/8 um, 8 fingers | tail, 20 uA (8 units) |
| MF1, MF2 | sg13_lv_pmos | 48/4 um, 3 fingers each | fold sources, 15 uA each (1.5 times MPB), long and at high overdrive for matching |
| MC1, MC2 | sg13_lv_pmos | 10/0.5 um, 2 fingers each | cascodes, 5 uA each |
| ML1, ML2 | sg13_lv_nmos | 8/16 um, 1 finger each | mirror load, 128 um2 each at 5 uA, about 0.07 mV at the input. out1 stays above its Vdsat |
| MNB | sg13_lv_nmos | 6/8 um, 4 fingers | bias branch, 10 uA (4 units) |
| MPB | sg13_lv_pmos | 32/4 um, 2 fingers | unit of MF1, MF2 and MP2 at 10 uA |
| RPC | rppd | 0.5 x 5 um, 2.7 kohm | sets the cascode gates 30 mV under pb, so the pair keeps 0.19 V at fast_hot_high. MF1 and MF2 keep 0.11 V at slow_cold, where the loop rests near its floor |
| MP2 | sg13_lv_pmos | 64/4 um, 4 fingers | output pull-up, 20 uA |
| MN2 | sg13_lv_nmos | 16/1 um, 4 fingers | output pull-down. Narrow and long, so out1 sits at 0.25 V or more and ML2 stays in saturation. The floor is MFL's |
| CC | cap_cmim | 24 x 24 um, 0.86 pF | Miller compensation, for 66 deg at fast_cold with the 24 pF CL. Its bottom plate is on sg, which already carries CL |
| RZ | rppd | 0.5 x 130 um, 66.9 kohm | larger than 1/gm of MN2, so the compensation zero is in the left half plane |
| CL | cap_cmim | 127 x 127 um, 24 pF | reservoir. The shunts' gates take about 0.16 pC at each change of lo, a kick of about 6 mV, which the loop brings back within 4 mV by the end of the mode bench's window |
| CPB | cap_cmim | 45 x 45 um, about 3 pF | holds pb down during a fast supply ramp (Start-up) |
| MSN | sg13_lv_nmos | 0.8/1 um, 1 finger | floor sense with MN2's length and a twentieth of its width, so it carries MN2's current over 20 |
| MSP, MSM | sg13_lv_pmos | 2/0.5 um, 1 finger each | 1:1 mirror of MSN into RF1 and RF2, small so that ps stays fast at 1 uA |
| RF1 | rppd | 0.5 x 72 um, 37.1 kohm | upper part of fl's load (92.7 kohm with RF2), sets fl at 0.17 V at the operating point and 0.71 V at the floor |
| RF2 | rppd | 0.5 x 108 um, 55.6 kohm | lower part, puts fk at 0.6 of fl |
| MFL | sg13_lv_nmos | 45/0.13 um, 9 fingers | floor pull-down, holds sg at the floor against MP2 once fl passes about 0.5 V, and draws 16 nA at typical |
| MCL | sg13_lv_nmos | 0.15/1 um, 1 finger | out1 clamp, narrow so that it sinks the first stage's 0.5 to 1 uA only with fk over 0.4 V, and 1 nA at the operating point |

step_bias is not drawn yet, so every run below simulates it from its schematic. The start-up and mode figures have the amplifier's core extracted, and the loop bench holds bias_ref and step_bias alone.

## Results

The loop bench (tb/loop.spice, written out by tb/loop.tcl) breaks the loop at MREP's gate and loads sg with the drivers and shunts of cg_stage and cas_stage in low gain. It prints the operating point, the loop gain at 10 Hz, the unity-gain frequency and the phase margin, and the cell's supply current including ib. From the sign-off run (`signoff run signoff/lna.toml`, schematic of bias_ref and step_bias):

| Corner | sg | Loop gain | Unity gain | Phase margin | Current |
|---|---|---|---|---|---|
| typical | 117.3 mV | 33.9 dB | 0.68 MHz | 77.0 deg | 151 uA |
| slow_cold | 12.1 mV | 8.5 dB | 0.23 MHz | 112.1 deg | 136 uA |
| slow_hot | 2.2 mV | -29.0 dB | no crossover | 180 deg (printed) | 134 uA |
| fast_cold | 360.1 mV | 49.0 dB | 1.96 MHz | 66.0 deg | 188 uA |

The rows ask for 60 deg or more and 0.2 mA or less. At the crossing fast_hot_high (1.32 V, 85 C) the loop reads 28.8 dB of gain with sg at 297 mV and 75.2 deg of margin (`signoff sim tb/crossings.toml loop --corner fast_hot_high`, schematic, before the sign-off run).

The start-up bench (tb/startup.spice) ramps the supply through the bond wire with the three stages as loads and lo low. settle_us is the time from the supply at 90% to the last sample at which ib_cg is outside 2% or sg outside 5 mV of its final value. From the same sign-off run, on the extracted core, with 20 mismatch draws at slow_cold with the 10 us ramp:

| Corner | 100 ns ramp | 10 us ramp |
|---|---|---|
| typical | 0.787 us | 1.347 us |
| slow_cold | 1.168 us | 1.114 us |
| slow_hot | 0.658 us | 0 us |
| fast_cold | 0.540 us | 1.191 us |

The limit is 2 us. The 20 mismatch draws at slow_cold read 1.571 us at worst. With the slow ramp most of the time is the ramp itself, because sg follows vdd wherever the loop holds and the supply is still rising for 1 us after it passes 90%.

The mode bench in the same run (extracted core) steps lo once with a 6 GHz tone and reads the step, the settle time and sg at the end of its window against its operating point in high gain:

| Corner | Step at 6 GHz | Settle | sg at the end | sg against its operating point |
|---|---|---|---|---|
| typical | 12.94 dB | 0.67 ns | 118.6 mV | 3.33 mV |
| slow_cold | 12.01 dB | 0.67 ns | 11.1 mV | 0.16 mV |
| slow_hot | 11.28 dB | 0.67 ns | 2.1 mV | 0.003 mV |
| fast_cold | 13.03 dB | 1.33 ns | 360.1 mV | 2.44 mV |

Under mismatch at fast_cold (ten draws, with step_bias's pair, mirrors and replica drawn together with the amplifier's devices) the step reads 12.36 to 13.07 dB.
