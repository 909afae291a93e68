# Layout of the core

cg_stage and cas_stage are drawn by layout/core.tcl, a Magic Tcl script that places the PDK's own device generators (sg13_lv_nmos, rsil, rppd, cap_cmim) and paints the wiring between them. `make layout` runs it and then layout/extblock.py, which adds EXTBlock over each rppd because Magic writes rppd without it. The GDS files land in build/gds and are never committed. `make layout_plots` redraws the pictures below from them.

Each device's size is the one line that draws it, so a changed resistor or capacitor value is a one-line edit. Resistors are placed upright by `resistor` (lower-left poly corner, width, length) and capacitors by `mim`. A new device is placed the same way and wired with `rect` and `stack`, and every row of transistors is drawn by `mos_row` from a list of cells, so a device added to a row needs one more entry in that list.

## cg_stage

![cg_stage](plots/cg_stage.png)

The cell is 86 um by 84 um inside a 1 um substrate-tie ring. M1's row sits at the bottom, with its source bus (rfin) below it and its drain bus (d1) above it. Cg1 (58 um square) fills the space above the row. Rr1, the 73 um rsil under Mr1's source, runs up the left side, and Rd1 and Rd2 stand on the right side, where d1, x and vdd leave the cell.

| Port | Edge | Layer |
|---|---|---|
| rfin | left, at the source bus | TopMetal2 |
| d1 | right, at the drain bus | TopMetal2 |
| x | right, between Rd1 and Rd2 | TopMetal2 |
| ib | left, level with Rg1 | Metal2 |
| vdd | right, above Rd2 | TopMetal2 |
| vss | left, on the ring | Metal1 |

The inner net g1 is labelled on Metal1, on the strap that runs from the row to Rg1 and Cg1.

## cas_stage

![cas_stage](plots/cas_stage.png)

The cell is 72 um by 70 um inside the ring. M2's row is at the bottom, over the vss bus, and M3's row is above it. M2's drains and M3's sources meet on one bus between the rows (mid), which is a Metal2 plate under the metal3 to TopMetal2 stack, so the two sets of strips cannot end too close to each other. M3's drains go up to the o2 bus. Cc (31.3 um) and Cvdd (25 um) sit above the rows, Rb2 is to the left of M3's row and Rd3 is to the right.

| Port | Edge | Layer |
|---|---|---|
| x | left, on Cc's top plate | TopMetal1 |
| o2 | right, at the o2 bus | TopMetal2 |
| ldp | right, at Rd3's lower head | TopMetal2 |
| ib | left, near the bottom | Metal2 |
| vdd | right, on Cvdd's top plate | TopMetal1 |
| vss | left, on the ring | Metal1 |

The inner nets g2 (Metal1) and mid (the bus) carry their own names in the extracted netlist. M3's gate is vdd for now, so its gate net is the vdd port.

## Matching

Every row is one line of generator cells at a common y, with the fingers on a 0.51 um pitch:

| Row | Cells, left to right |
|---|---|
| M1 | dummy (1 finger), M1 (10 fingers), Mr1 (1), M1 (10), dummy (1), all 5 um |
| M2 | dummy (1), M2 (10), Mr2 (1), M2 (10), dummy (1), all 4 um |
| M3 | dummy (1), five cells of 12 fingers, dummy (1), all 4 um |

Each replica finger is therefore in the middle of its device's row, with ten fingers on either side, and the dummy at each end has its gate, source and drain on vss. The schematic's ten 2-finger and five 4-finger instances are drawn as two 10-finger cells; the extracted netlist has one device per finger either way (see below), so the count of instances does not reach the simulation.

M1's and M2's fingers are contacted at both gate ends. The top gate bar runs over the whole row, and a Metal1 strap in each outer gap (between the last RF finger and the dummy) joins it to the bottom bars. The replicas and dummies have their gate contact at the bottom only, so that the top bar can pass over them.

## Straps

The RF straps are a metal3 bus along each row, stacked through Metal4 and Metal5 to TopMetal1 and TopMetal2 over its whole length, and a TopMetal2 strap from the bus to the port. The resistances below are squares times the typical sheet resistance of the SG13G2 Process Specification (Rev. 1.2, metal sheet resistance table): 18 mohm/sq for TopMetal1 and 11 mohm/sq for TopMetal2 (21 and 14.5 at most), and 88 mohm/sq for Metal2 to Metal5. A bus takes its current along its length, so its share is a third of its end-to-end value, with all its layers in parallel (5.5 mohm/sq).

| Strap | TopMetal2 strap | Bus | Strap and bus | Limit |
|---|---|---|---|---|
| M1 source (rfin) | 14.0 um x 3.5 um, 4.0 sq, 44 mohm | 13.2 um x 3.5 um, 7 mohm | 51 mohm (67 at most) | 0.3 ohm |
| M1 drain (d1) | 58.8 um x 3.5 um, 16.8 sq, 185 mohm | 13.2 um x 3.5 um, 7 mohm | 192 mohm (252 at most) | 0.3 ohm |
| M3 drain (o2) | 22.7 um x 3.5 um, 6.5 sq, 71 mohm | 35.3 um x 3.5 um, 19 mohm | 90 mohm | |
| M2 drain to M3 source (mid) | none | 35.3 um x 3.5 um, about 7 mohm across the spread | 7 mohm | |

The vias between the fingers and the strap add more than the strap itself, and they are counted here because the 0.3 ohm row reads naturally as the whole path. On M1's source, by the cut counts in the GDS and the typical via resistances of the same specification (9 ohm for Via1 to Via4, 2.2 ohm for TopVia1, 1.1 ohm for TopVia2), the path holds 144 Via1 (63 mohm), 96 Via2 (94 mohm), 189 each of Via3 and Via4 (48 mohm each), 45 TopVia1 (49 mohm) and only 6 TopVia2 (183 mohm), with about 85 mohm in the Metal1 and Metal2 strips and their extensions to the bus. From the fingers to the port that is about 0.62 ohm, twice the limit, and TopVia2 is the largest single part. The drain has 80 Via2 and the same stack, so it comes to about 0.75 ohm. Running TopMetal1 along each strap as well, with TopVia2 over its whole length, and a taller bus would roughly halve the stack's share. This is not done yet.

## DRC, LVS and extraction

Both cells are clean in the PDK's KLayout deck and match their schematics in netgen, as found by `signoff run signoff/cg_stage.toml` and `signoff run signoff/cas_stage.toml`, each of which ended SIGNOFF PASS (cg_stage.toml checks both cells, since its testbench loads x with the drawn cascode). The extracted wiring is 126 fF in cg_stage and 229 fF in cas_stage (figures cg_stage.wiring_fF and cas_stage.wiring_fF of the same runs). Extraction is capacitance only.

The extracted netlist is flat, with one sg13_lv_nmos per finger, and signoff adds rfmode=1 to the fingers whose gate net has it in the schematic. tests/layout.test reads build/extracted/cg_stage.spice and cas_stage.spice (written by `make extract`) and checks that M1 and M2 have 20 fingers and M3 has 60, each with rfmode=1. Mr1, Mr2 and the dummies have no rfmode, as in the schematic.

## Block rows

Each drawn cell has a gain row of its own at 6 GHz, run at the four corners of the specification on its extracted netlist. bias_ref is not drawn, so its outputs are bench current sources at their typical values (0.24 mA for ib_cg, 0.36 mA for ib_cas, 0.40 mA for the follower), and vdd is an ideal supply, as supply_decap holds it in the amplifier.

| Row | Testbench | Loads | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|---|---|
| x_gain | tb/cg_stage.spice | Ls, L1, L2, the drawn cas_stage with Ld | 12 dB or more | 14.81 dB (fast_cold) | 13.94 dB (slow_hot) |
| o2_gain | tb/cas_stage.spice | L2 on x, Ld, the follower of design/sf_buffer.sch built from kit devices | 2 dB or more | 4.49 dB (slow_hot) | 5.04 dB (slow_hot) |

x_gain is the voltage gain from the available voltage of a 50 ohm source at rfin (half its EMF) to x, and o2_gain is v(o2)/v(x). The schematic figures are from `signoff sim ... --schematic` at each corner, the extracted ones from the signoff runs above. The limits leave 2 to 2.5 dB under the schematic's worst corner. That is room for the resistor and capacitor values that are still being set and for the extracted wiring, while a loss of 2 dB in either block alone would already take half of the margin that S21 has over its 10 dB row. Note that the follower in tb/cas_stage.spice is a copy of the schematic's devices, so it must follow design/sf_buffer.sch when that changes.

## The amplifier on the extracted core

`signoff run signoff/lna.toml` simulates every testbench with the extracted cg_stage and cas_stage (capacitance only) and the other cells from their schematics. It ended SIGNOFF OPEN, with only model_agreement open, as before. The table compares its figures with the all-schematic ones of the corner tables, which still had the estimated wire loads inside both cells.

| Row | Typical, schematic | Typical, extracted core | Worst, extracted core |
|---|---|---|---|
| S21, lowest in band | 14.77 dB | 15.26 dB | 12.45 dB (slow_hot) |
| S11, highest in band | -10.49 dB | -9.83 dB | -8.53 dB (fast_cold) |
| NF, highest in band | 3.20 dB | 2.90 dB | 3.61 dB (slow_hot) |
| NF spread | 0.44 dB | 0.41 dB | |
| compression at 6 GHz | 0.32 dB | 0.31 dB | 0.41 dB (slow_cold) |
| Rollett K, lowest | 8.8 | 7.7 | 7.09 (fast_cold) |
| abs(Delta), highest | 0.70 | 0.70 | 0.71 (fast_cold) |
| supply current | 21.8 mA | 21.8 mA | |
| S11 under mismatch | -10.2 dB worst | -9.74 dB worst | |

Gain and NF improve because the extracted fingers carry less gate resistance than the schematic's instances, while S11 loses about 0.7 dB, and at fast_cold it is now only 0.5 dB inside its row.
