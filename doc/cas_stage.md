# cas_stage

The cascode is the second gain stage. Cc couples the stage-1 output x to the gate g2 of M2, a common-source device, and M3 stacks on M2's drain (mid) as a cascode. The load at o2 is Rd3 in series with the coil Ld (ldp to vdd, outside the cell), so the stage is shunt-peaked and fills the droop that the dual-resonance load of stage 1 leaves. The stage adds about 3 dB over most of the band and more where Ld peaks.

M2's bias comes from Mr2, one finger of M2's row, which is diode-connected and fed with 0.41 mA at ib. Rb2 carries that gate voltage to g2, and the 20 to 1 finger ratio sets about 7.6 mA in M2 (18.7 to 1 as built, because Mr2 runs at a higher Vds than M2).

## Schematic

![cas_stage schematic](schematics/cas_stage.svg)

The picture is written by `make schematics` from design/cas_stage.sch. The R= beside each resistor is the kit symbol's nominal for the drawn w and l at typical, for reading only.

## Cascode gate

M3's gate (ib_g3) comes from a small replica stack fed by MOG3 in bias_ref (about 35 uA at typical). Mr3 is a finger of M3's row at about M3's current density, so its source s3 stands for mid, and Rst and the diode Mb3 under it set the level that the stack asks for. With Rst at about 0.7 kohm the stack regulates at typical and at the fast corners, where the supply has room and M3 needs it. At the slow corners it asks for more than the supply, MOG3 leaves saturation and the gate stays close to vdd, which is the clamp. Cg3 decouples the gate locally. Its bias time constant is about 2 ns by hand (1/gm of Mr3 against Cg3), which was not simulated.

Note that a stack of two Vgs drops asks for the most at the cold corners, while the supply is highest at fast_cold. We did not find a simple stack that tracks the supply rather than temperature, so at slow_cold the clamp does the work, and M2's margin there is the least of the four devices (doc/notes/cascode_headroom.md).

## Gain step

Mso2 is the gain step's shunt on o2, a PMOS with its source and n-well on vdd, so its channel is a shunt resistance to AC ground. An inverter (Mdp, Mdn) in this cell turns lo into its gate net shunt_g, as in cg_stage, with Mdn's source on the port sg. With lo high Mso2's gate sits at sg (vss until step_bias is built), and Mso2 is on and takes the mid band, while the shunts on d1 and x in cg_stage shape the band edges. With lo low it is off, and its capacitance on o2 costs gain at the top edge, which L1 at 3.2 nH partly gives back.

Only a shunt on x reduces M2's drive, so with the -12 dBm tone of the low-gain rows M2 keeps 82.4 mV over its Vdsat at the trough at typical and 149 mV at fast_cold, but -13.0 mV at slow_cold and 2.9 mV at slow_hot (compression bench with lo high, extracted core, sign-off run). margin_m2_low is pending, and the design failure note Gain step over the corners gives what was tried.

## Ports

| Port | Connects to |
|---|---|
| x | stage-1 output, L2 to vdd outside the cell |
| o2 | cascode output, into sf_buffer |
| ldp | Ld to vdd, outside the cell |
| ib | 0.41 mA sourced by bias_ref, M2's replica |
| ib_g3 | about 35 uA sourced by bias_ref at typical, M3's gate and its stack |
| vdd, vss | supply |
| lo | gain step, a logic level from 0 to vdd; high selects low gain. Drives only the gates of Mdp and Mdn |
| sg | low rail of the shunt driver, from step_bias (tied to vss in design/lna.spice today). Carries Mso2's gate charge at each change of lo |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| M2 | sg13_lv_rf_nmos, rfmode=1 | 5 cells of 36/0.13 um, 4 fingers (20 fingers of 9 um) | gm at 7.6 mA, with fingers wide enough that M2 stays saturated at the trough at slow_cold |
| M3 | sg13_lv_rf_nmos, rfmode=1 | 8 cells of 48/0.13 um, 12 fingers | low Vgs, so mid stays high with the gate at vdd at the slow corners |
| Mr2 | sg13_lv_nmos | 9/0.13 um, 1 finger | one finger of M2's row |
| Rb2 | rppd | 0.5 x 36 um, 18.6 kohm | loads x lightly and adds little noise |
| Cc | cap_cmim | 31.3 x 31.3 um, 1.47 pF | coupling from x, about ten times M2's Cgs |
| Rd3 | rppd | 10 x 0.6 um, 22.6 ohm | shunt-peaking resistance, with a DC drop of about 0.15 V (the schematic's note says about 21 ohm) |
| Ld (outside) | ind_q10 | 1.15 nH | peaking coil |
| Mr3 | sg13_lv_nmos | 3/0.13 um, 1 finger | M3's current density at the stack current |
| Rst | rppd | 0.5 x 1 um, 654 ohm | sets how far mid sits above Mb3's Vgs where the stack regulates |
| Mb3 | sg13_lv_nmos | 4/0.13 um, 1 finger | base level of the stack |
| Cg3 | cap_cmim | 25 x 25 um, 0.94 pF | M3's gate decoupling |
| Cvdd | cap_cmim | 25 x 25 um, 0.94 pF | local supply decoupling |
| Mdp | sg13_lv_pmos | 2/0.13 um, 1 finger | pulls shunt_g to vdd with lo low. The mode change settles in 0.67 ns at typical (mode bench), so the driver needs no more width |
| Mdn | sg13_lv_nmos | 1/0.13 um, 1 finger, source on sg, body on vss | pulls shunt_g to sg with lo high, so in low gain Mso2's gate sits at the voltage that step_bias drives |
| Mso2 | sg13_lv_pmos | 70.4/0.13 um, 22 fingers of 3.2 um | o2 shunt, about 28 ohm at typical. It sets the step at 6 GHz, sized so that slow_hot stays above 10 dB (11.27 dB in the mode bench of the sign-off run) |

Mso2's resistance is the typical channel figure of the layout notes (Layout of the core, Shunt resistance), scaled to the drawn width.

## Results

The cell's own row holds the voltage gain from x to o2 at 6 GHz, with L2 on x, Ld and the follower as loads (tb/cas_stage.spice, lo low and sg on vss). From `signoff run signoff/cas_stage.toml` on the extracted cell as drawn now, with Mso2 at its drawn size and Mdn's source on sg, which ended SIGNOFF PASS with DRC clean and LVS matched:

| Corner | o2 gain at 6 GHz (dB) |
|---|---|
| typical | 12.30 |
| slow_cold | 13.10 |
| slow_hot | 11.61 |
| fast_cold | 12.76 |

The limit is 2 dB. The compression figures below come from the full `signoff run signoff/lna.toml` on the extracted core (doc/corners.md), taken before the gain-step shunt was drawn, and no compression figures at the drawn sizes are recorded in this document yet. The margins are the least Vds - Vdsat over the kept cycles of the -21 dBm tone, with Vdsat from the compression bench's probe devices.

| Corner | compression (dB) | margin M1 (V) | margin M2 (V) | margin M3 (V) | margin follower (V) |
|---|---|---|---|---|---|
| typical | 0.229 | 0.827 | 0.119 | 0.095 | 0.616 |
| slow_cold | 0.277 | 0.754 | 0.054 | 0.148 | 0.556 |
| slow_hot | 0.224 | 0.727 | 0.069 | 0.136 | 0.576 |
| fast_cold | 0.208 | 0.923 | 0.138 | 0.081 | 0.646 |

With Rb2 at 19 kohm and Cc the gate bias of M2 has a time constant of about 30 ns, longer than the other bias paths. A scratch copy of the compression deck with 96 cycles of settling instead of 48, run on the extracted core, gave 0.2256 dB at typical and 0.2709 dB at slow_cold against 0.2291 and 0.2770 dB from the deck itself, within the 0.01 dB that the bench allows.

The crossings of tb/crossings.toml are in doc/crossings.md (extracted core) and doc/crossings_schematic.md.
