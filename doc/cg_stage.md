# cg_stage

The input stage is a common-gate amplifier. rfin drives the source of M1 directly, and its DC current returns to vss through the choke Ls outside the cell, so rfin sits at the choke's drop (about 84 mV at typical: 3.27 mA in Ls's 26 ohm, currents bench in the full `signoff run signoff/lna.toml` on the extracted core). The gate g1 is held at AC ground by Cg1, and the input resistance is about 1/(gm + gmb) of M1, which sets the 50 ohm match.

The drain load is the pair of coils L1 (d1 to x) and L2 (x to vdd), both outside the cell, with Rd1 across L1 and Rd2 across L2. Only the coils carry DC, so M1 keeps its drain voltage. At the low resonance L1 is close to a short and L2 resonates with the capacitance at x, damped by Rd2. At the high resonance L2 is open, and M1's drain capacitance, L1 and the capacitance at x form a pi network, trimmed by Rd1. Between the two the load dips, which is why the stage gain is lowest near 6 GHz and the cascode after it is peaked.

M1's bias comes from Mr1, one finger of M1's row, which is diode-connected and fed with about 0.16 mA at ib by bias_ref. Rr1 under Mr1 stands for Ls's DC resistance, so the mirror sees the same source drop as M1, and Rg1 carries the gate voltage to g1. The 20 to 1 finger ratio sets 3.3 mA in M1.

The cell also holds two of the gain step's three shunts. Msd1 on d1 and Msx on x are PMOS devices with their sources and n-wells on vdd, so each channel is a shunt resistance to AC ground. An inverter (Mdp, Mdn) turns lo into their common gate net shunt_g. With lo low shunt_g sits at vdd and the shunts are off, adding only their capacitance. With lo high shunt_g goes to sg, the inverter's low rail, and the load of the common-gate stage falls toward the shunts, which lowers its gain while Rin moves from about 2/gm toward 1/gm, so the match holds. The shunt on o2 is in cas_stage.

sg is a port of its own so that step_bias can set the shunts' gate voltage in low gain and hold their on-resistance over the corners. Only Mdn's source is on sg, and its body stays on vss. Until step_bias is built, design/lna.spice and every testbench tie sg to vss, which is the circuit as it was before the port existed.

## Schematic

![cg_stage schematic](schematics/cg_stage.svg)

The picture is written by `make schematics` from design/cg_stage.sch. The R= beside each resistor is the kit symbol's nominal for the drawn w and l at typical, shown for reading only (the netlist passes w and l), and tests/netlists.test holds it to the kit's formula.

## Ports

| Port | Connects to |
|---|---|
| rfin | input pad, Ls to vss outside the cell |
| d1 | M1's drain, L1 to x outside the cell |
| x | stage output, L2 to vdd outside the cell, into cas_stage |
| ib | about 0.16 mA sourced by bias_ref (ib_cg) |
| vdd, vss | supply |
| lo | gain step, a logic level from 0 to vdd; high selects low gain. Drives only the gates of Mdp and Mdn |
| sg | low rail of the shunt driver, from step_bias (tied to vss in design/lna.spice today). Carries the gate charge of Msd1 and Msx at each change of lo |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| M1 | sg13_lv_rf_nmos, rfmode=1 | 10 cells of 10/0.13 um, 2 fingers each (20 fingers of 5 um) | gm near 29 mS at 3.3 mA. Each cell carries the kit's fixed gate resistance, so ten cells share it ten ways (doc/notes/gate_resistance.md) |
| Mr1 | sg13_lv_nmos | 5/0.13 um, 1 finger | one finger of M1's row, 0.16 mA sets 3.3 mA |
| Rr1 | rppd | 0.5 x 0.52 um, 407 ohm | 20 times Ls's 26 ohm less 22%, which offsets the replica's lower Vds. At its shortest a third is contact resistance, so it is nearly flat over temperature like the coil (doc/notes/replica_tracking.md) |
| Rg1 | rppd | 0.5 x 0.7 um, 500 ohm | keeps the gate bias RC near 2.5 ns |
| Cg1 | cap_cmim | 58 x 58 um, 5.06 pF | 10 ohm of gate reactance at 3.1 GHz |
| Rd1 | rppd | 1 x 37.5 um, 9.76 kohm | across L1, only trims the upper resonance, since heavier damping costs NF at 10.6 GHz |
| Rd2 | rppd | 2 x 2.33 um, 337 ohm | across L2, holds the load near rds at the lower resonance |
| Mdp | sg13_lv_pmos | 2/0.13 um, 1 finger | pulls shunt_g to vdd with lo low. The mode change settles in 0.67 ns at typical (mode bench), so the driver needs no more width |
| Mdn | sg13_lv_nmos | 1/0.13 um, 1 finger, source on sg, body on vss | pulls shunt_g to sg with lo high, so in low gain the shunts' gates sit at the voltage that step_bias drives |
| Msd1 | sg13_lv_pmos | 5/0.13 um, 2 fingers of 2.5 um | d1 shunt, about 400 ohm at typical. d1's impedance is high at the band edges, so it lowers 3.1 and 10.6 GHz and hardly moves 6 GHz |
| Msx | sg13_lv_pmos | 12/0.13 um, 4 fingers of 3 um | x shunt, about 170 ohm at typical. It takes the low edge and some of the mid band, and it is the shunt that widens the step at 3.1 GHz, so it is held small to keep the step's spread under 3 dB |
| Ls, L1, L2 (outside) | ind_q10 | 14.2, 3.2 and 7.05 nH | input choke and the two-resonance load, set in design/lna.spice. L1 went from 2.83 to 3.2 nH with the shunts, to give back the top-edge gain that Mso2's off capacitance costs |

The shunt resistances are the typical channel figures of the layout notes (Layout of the core, Shunt resistance), scaled to the drawn widths. The cell is drawn in layout/core.tcl together with cas_stage (doc/layout.md).

## Results

The cell's own row holds the voltage gain from the available input voltage to x at 6 GHz, with the coils and the drawn cascode as loads (tb/cg_stage.spice, lo low and sg on vss). From `signoff run signoff/cg_stage.toml` on the extracted cell as drawn now, with the shunts at their drawn sizes and Mdn's source on sg, which ended SIGNOFF PASS with DRC clean and LVS matched:

| Corner | x gain at 6 GHz (dB) |
|---|---|
| typical | 9.19 |
| slow_cold | 9.25 |
| slow_hot | 9.11 |
| fast_cold | 9.18 |

The limit is 7 dB. The stage's share of noise and gain at 3.1, 6 and 10.6 GHz is in doc/budget.rst (schematic), and M1's current and gm at every corner in doc/currents.md.
