# cas_stage

The cascode is the second gain stage. Cc couples the stage-1 output x to the gate g2 of M2, a common-source device, and M3 stacks on M2's drain (mid) as a cascode. The load at o2 is Rd3 in series with the coil Ld (ldp to vdd, outside the cell), so the stage is shunt-peaked and fills the droop that the dual-resonance load of stage 1 leaves. The stage adds about 3 dB over most of the band and more where Ld peaks.

M2's bias comes from Mr2, one finger of M2's row, which is diode-connected and fed with 0.36 mA at ib. Rb2 carries that gate voltage to g2, and the 20 to 1 finger ratio sets 7.25 mA in M2.

## Cascode gate

M3's gate (ib_g3) comes from a small replica stack fed by MOG3 in bias_ref (50 uA when saturated). Mr3 runs at about M3's current density, so its source s3 stands for mid, and Rst and the diode Mb3 under it set the level that the stack asks for. When the stack asks for more than the supply, MOG3 leaves saturation, the stack takes less current and the gate stays close to vdd. Cg3 decouples the gate locally.

As sized, the stack asks for more than the supply at all four corners, so it acts mostly as the clamp. The operating point (op of the compression deck's circuit, schematic) puts the gate below vdd by 36 mV at typical, 5 mV at slow_cold, 19 mV at slow_hot and 54 mV at fast_cold, with mid at 0.53, 0.39, 0.43 and 0.62 V. That is well above Vdsat2 + 0.15 V at typical and fast_cold. We kept it there because M3 already has margin at fast_cold with the wider M3 and the lower Rd3, while M2 needs every mV at the slow corners. The gate's bias time constant is about 2 ns by hand (1/gm of Mr3 against Cg3). It was not simulated.

Note that a stack of two Vgs drops asks for the most at the cold corners, while the supply is highest at fast_cold. We did not find a simple stack that tracks the supply rather than temperature, so the clamp does the work.

## Ports

| Port | Connects to |
|---|---|
| x | stage-1 output, L2 to vdd outside the cell |
| o2 | cascode output, into sf_buffer |
| ldp | Ld to vdd, outside the cell |
| ib | 0.36 mA sourced by bias_ref, M2's replica |
| ib_g3 | 50 uA sourced by bias_ref, M3's gate and its stack |
| vdd, vss | supply |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| M2 | sg13_lv_rf_nmos, rfmode=1 | 5 cells of 24/0.13 um, 4 fingers (20 fingers of 6 um) | gm at 7.25 mA, with fingers wide enough to keep Vdsat near 0.25 V |
| M3 | sg13_lv_rf_nmos, rfmode=1 | 8 cells of 48/0.13 um, 12 fingers | low Vgs, so mid stays high with the gate at vdd at the slow corners |
| Mr2 | sg13_lv_nmos | 6/0.13 um, 1 finger | one finger of M2's row |
| Rb2 | rppd | 0.5 x 36 um, about 19 kohm | loads x lightly and adds little noise |
| Cc | cap_cmim | 31.3 x 31.3 um, 1.47 pF | coupling from x, about ten times M2's Cgs |
| Rd3 | rppd | 10 x 0.6 um, about 21 ohm | shunt-peaking resistance, with a DC drop of about 0.15 V |
| Ld (outside) | ind_q10 | 1.0 nH | peaking coil |
| Mr3 | sg13_lv_nmos | 3/0.13 um, 1 finger | M3's current density at 50 uA |
| Rst | rppd | 0.5 x 10 um, about 5.3 kohm | sets mid about 0.1 V above Mb3's Vgs |
| Mb3 | sg13_lv_nmos | 4/0.13 um, 1 finger | base level of the stack |
| Cg3 | cap_cmim | 25 x 25 um, 0.94 pF | M3's gate decoupling |
| Cvdd | cap_cmim | 25 x 25 um, 0.94 pF | local supply decoupling |
| Cwg2, Cwmid, Cwo2 | cparasitic | 5, 5 and 10 fF | estimated wire loads |

## Results

Figures from the schematic, one run of each bench through `signoff sim signoff/lna.toml BENCH --corner CORNER --schematic`. The margins are the least Vds - Vdsat over the kept cycles of the -21 dBm tone, with Vdsat from the compression bench's probe devices.

| Corner | compression (dB) | margin M1 (V) | margin M2 (V) | margin M3 (V) | margin follower (V) |
|---|---|---|---|---|---|
| typical | 0.258 | 0.733 | 0.110 | 0.129 | 0.622 |
| slow_cold | 0.336 | 0.685 | 0.023 | 0.211 | 0.577 |
| slow_hot | 0.267 | 0.626 | 0.047 | 0.180 | 0.569 |
| fast_cold | 0.286 | 0.843 | 0.162 | 0.084 | 0.672 |

M2 misses the 50 mV margin at slow_cold and slow_hot, where the gate is already at the clamp. With the gate at vdd and the earlier sizes, M3's margin was -0.030, 0.096, 0.072 and -0.124 V and M2's 0.080, -0.022, 0.003 and 0.145 V at the same four corners.

| Run | Before | After |
|---|---|---|
| sparam, typical: S21 lowest, S11 highest | 14.77 dB, -10.49 dB | 14.70 dB, -9.90 dB |
| sparam, slow_hot: S21 lowest | 11.77 dB | 11.95 dB |
| noise, typical: NF highest, spread | 3.20 dB, 0.44 dB | 3.16 dB, 0.47 dB |
| noise, slow_hot: NF highest | 4.24 dB | 4.17 dB |
| function, typical: supply current | 21.8 mA | 22.0 mA |

With Rb2 at 19 kohm and Cc the gate bias has a time constant of about 30 ns, longer than the compression bench assumes. A copy of the compression deck with 96 cycles of settling instead of 48 moved compression from 0.2581 to 0.2533 dB at typical and from 0.3357 to 0.3287 dB at slow_cold, within the 0.01 dB that the bench allows.

The crossing corners of tb/crossings.toml have not been run on this version.
