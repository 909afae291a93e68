# Layout of the core

cg_stage and cas_stage are drawn by layout/core.tcl, a Magic Tcl script that places the PDK's own device generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and paints the wiring between them. `make layout` runs it and then layout/extblock.py, which adds EXTBlock over each rppd because Magic writes rppd without it. The GDS files land in build/gds and are never committed. `make layout_plots` redraws the pictures below from them.

Each device's size is the one line that draws it, so a changed resistor or capacitor value is a one-line edit. Resistors are placed upright by `resistor` (lower-left poly corner, width, length) and capacitors by `mim`. Every row of transistors is drawn by `mos_row` from a list of cells, so a device added to a row needs one more entry in that list. Each gain-step shunt is one call to `shunt`, and its driver one call to `driver` (see Gain-step shunts below). Rd1, Rd2, Cc and Rd3 are still being tuned, and each has room to grow by about 30% without moving anything else (Rd2 is placed from Rd1's upper head, and Msx from the x strap there, so both follow a longer Rd1).

## cg_stage

![cg_stage](plots/cg_stage.png)

The cell is 86 um by 84 um inside a 1 um substrate-tie ring. M1's row sits at the lower right, so that both of its RF straps are short: the source bus (rfin) is below the row and leaves through the bottom edge, and the drain bus (d1) is above it and leaves through the right edge. Cg1 (58 um square) fills the upper left. Its top plate is reached from the side by a TopMetal1 tab, because a via stack under the plate would touch the bottom plate (vss). Rr1 and Rg1 sit just left of the row, and Rd1 and Rd2 stand on the right side, where x and vdd leave the cell.

The gain-step shunts fill the strip between Cg1 and Rd1. Msd1 stands on the d1 bus, just above M1's row, and Msx hangs from the x strap, which now runs left from Rd1's upper head to Msx's drain. Both sources go left into a vdd spine (metal3 to TopMetal2, 2.5 um wide) that climbs to the vdd strap, which in turn runs left from Rd2's upper head to the spine above Msx. The driver sits between the two shunts, with its vdd taken from the spine. Its vss and lo run out to the right edge on Metal2, across the middle of Rd1's body, and vss lands on the ring there. sg leaves Mdn's source strip through Via2 and runs to the right edge on metal3, between the lo and vss lines.

| Port | Edge | Layer |
|---|---|---|
| rfin | bottom, under the source bus | TopMetal2 |
| d1 | right, at the drain bus | TopMetal2 |
| x | right, between Rd1 and Rd2 | TopMetal2 |
| ib | left, at the bottom | Metal2 |
| vdd | right, above Rd2 | TopMetal2 |
| vss | left, on the ring | Metal1 |
| lo | right, across Rd1's middle (y = 35.6 um) | Metal2 |
| sg | right, 0.55 um above lo (y = 36.5 um) | metal3 |

The inner net g1 is labelled on Metal1, on the gate strap that runs from the row to Rg1 and Cg1.

## cas_stage

![cas_stage](plots/cas_stage.png)

The cell is 98 um by 80 um inside the ring. M2's row is at the bottom, centred under M3's row. M2's drains and M3's sources meet on one bus between the rows (mid), a Metal2 plate under a metal3 to TopMetal1 stack, so the two sets of strips cannot end too close to each other. The mid stack stops at TopMetal1 because two TopMetal2 lines this long must be 5 um apart (TM2.bR). A substrate tie runs under the mid plate, since M3's row would otherwise be more than 20 um from any tie (LU.b). M3's drains go up to the o2 bus, and Rd3 sits just above it.

M3's gate stack is split. Mr3 is the middle finger of M3's row. Its source (s3) climbs over the o2 bus on Metal2 and runs across to Rst and Mb3, which stand at the right below the o2 strap, with Mb3's source on the ring. Cc, Cvdd and Cg3 are in a line along the top, and Rb2 (36 um) runs up the left side from ib to g2.

Mso2 stands on the o2 bus over the left cells of M3's row, from x = 17 um to 28.1 um, under Cc's lower edge and left of the s3 line, which rises from Mr3 at about x = 40 um. Its drain band lies on the bus, and a metal3 step over the band's whole width joins the two. Its source band (metal3 to metal5) ends 0.8 um below Cc, runs right, below Cc and Cvdd, to a TopMetal1 tab from Cvdd's top plate, which is vdd, and left over the driver, whose vdd it also takes. The driver sits between Rb2 and Mso2. Its vss and lo run out to the left edge on Metal2 under the driver, and vss lands on the ring there. sg runs down Mdn's source strip on Metal2 to just above lo and out to the left edge on metal3. It cannot run higher, because metal3 there would come too close to the g2 stack under Cc, and on its way it crosses Rb2 and the g2 line.

| Port | Edge | Layer |
|---|---|---|
| x | left, on Cc's top plate | TopMetal1 |
| o2 | right, at the o2 bus | TopMetal2 |
| ldp | right, at Rd3's upper head | TopMetal2 |
| ib | left, at the bottom | Metal2 |
| ib_g3 | right, on Cg3's top plate | TopMetal1 |
| vdd | top, on Cvdd's top plate | TopMetal1 |
| vss | bottom, under M2's source bus | TopMetal2 |
| lo | left, between ib and x (y = 34.6 um) | Metal2 |
| sg | left, just above lo (y = 35.05 um) | metal3 |

The inner nets g2 (Metal1), mid (the plate) and s3 (Metal2) are labelled and keep their names in the extracted netlist.

## Matching

Every row is one line of generator cells at a common y, with the fingers on a 0.51 um pitch:

| Row | Cells, left to right |
|---|---|
| M1 | dummy (1 finger), M1 (10 fingers), Mr1 (1), M1 (10), dummy (1), all 5 um |
| M2 | dummy (1), M2 (10), Mr2 (1), M2 (10), dummy (1), all 9 um |
| M3 | dummy (1), four cells of 12 fingers, Mr3 (1 finger of 3 um), four cells of 12, dummy (1), 4 um |

Each replica finger is in the middle of its device's row, with as many fingers on either side, and the dummy at each end has its gate, source and drain on vss. Mr3 shares M3's gate, so the bottom gate bar runs straight through it, while Mr1 and Mr2 have gates of their own and the bar stops short of them. Mb3 is a single 4 um finger beside Rst. The schematic's instances (ten 2-finger M1s, five 4-finger M2s, eight 12-finger M3s) are drawn as larger cells, and the extracted netlist has one device per finger either way.

M1's and M2's fingers are contacted at both gate ends, and so are M3's. The top gate bar runs over the whole row, and a Metal1 strap in each outer gap (between the last RF finger and the dummy) joins it to the bottom bars. The replicas and dummies have their gate contact at the bottom only, so that the top bar can pass over them.

## Gain-step shunts

Each shunt is a single sg13_lv_pmos cell with both gate ends contacted. A Metal1 strap 0.3 um left of the cell joins the two gate bars, and shunt_g runs to it on Metal2. Below and above the cell lies a band with a solid Metal2 plate under metal3 and Via2 over the whole plate. The drain strips run to the band on the RF node's side and the source strips to the other one. The source band also holds the n-well's own ntap, tied to the plate by Via1, so the well and the source meet vdd together. The n-well is one rectangle over the cell and the ntap.

A shunt is placed by the outer edge of its drain band, so it grows away from its node. Its size is the line that places it, with the finger width and the finger count as the fourth and fifth arguments:

```
set Msx [shunt Msx $shunt_x [lindex $x_strap 1] 3 4 top 2.5 2.5]
```

Note that the generator's w is one finger's width, while the schematic's w is that of all the fingers (Msx is w=12u ng=4 there). The last three arguments are the drain side and the two band heights, which stay as they are when the size changes. The generator draws fingers on a 10 nm grid, so a finger width off that grid comes out slightly wide. The drawn sizes are all on it.

| Shunt | Drawn | Grows | Room |
|---|---|---|---|
| Msd1 | 2 fingers of 2.5 um | up and right | to about 9 um fingers and 17 fingers |
| Msx | 4 fingers of 3 um | down and right | to about 17 um fingers and 17 fingers |
| Mso2 | 22 fingers of 3.2 um | up and right | to about 3.3 um fingers and 42 fingers |

The limits are the driver (Msd1 and Msx), Rd1 on the right (both), and Cc above and the s3 line on the right (Mso2). Mso2 can still take twice its fingers, but its finger width is within 0.1 um of its limit, so a stronger o2 shunt must grow in fingers. Both cells stayed clean in DRC and matched in LVS with every shunt at twice its finger count, and again at twice its finger width, at the earlier sizes (Msd1 2 fingers of 2 um, Msx 4 of 5 um, Mso2 4 of 1.63 um; `signoff run signoff/cg_stage.toml --only drc,lvs` on a scratch copy with the netlists edited to match). At the drawn sizes (Msd1 2 fingers of 2.5 um, Msx 4 of 3 um, Mso2 22 of 3.2 um) both cells are clean in DRC and match in LVS in `signoff run` of both cell configurations.

The driver is a 2 um Mdp and a 1 um Mdn side by side, with Mdp in an n-well of its own next to an ntap and Mdn next to its own substrate tie. Their gates share a Metal1 bar, from which lo leaves on Metal2 below the cells, and the output joins Mdp's and Mdn's inner strips on Metal2 above them.

Mdn's source is the port sg, the driver's low rail, which step_bias will drive. The substrate tie beside Mdn stays on vss, so the source strip is not joined to it, and `driver` returns the strip for the cell to route. From the strip sg goes up through Via2 to a 0.4 um metal3 line that ends at the cell edge beside lo, as described for each cell above. The line carries only the shunts' gate charge when lo changes, so it is kept short but needs no width. In the extraction of `make extract` sg has 1.2 fF to vss and 0.3 fF each to lo and shunt_g in cg_stage, and in cas_stage 0.8 fF to vss, 0.4 fF each to lo and shunt_g and 0.3 fF to g2, where it crosses the g2 line.

## Straps

Each RF bus is a metal3 plate stacked through Metal4 and Metal5 to TopMetal1 and TopMetal2 over its whole area. A bus reaches about 1 um over the ends of the fingers, so its Via2 runs up each strip as far as the bus goes. From a bus to its port the strap is TopMetal1 and TopMetal2 together, with TopVia2 over the whole strap.

The resistance from the fingers to the port is counted by hand, because extraction is capacitance only. We use the typical values of the SG13G2 Process Specification (Rev. 1.2, sheet resistance and via resistance tables): 110 mohm/sq for Metal1, 88 for Metal2 to Metal5, 18 for TopMetal1 and 11 for TopMetal2, 9 ohm for each Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2. The cut counts are read from the GDS inside each bus and strap. The rules of the count are:

- A finger's Metal1 and Metal2 strips are in parallel (0.2 ohm/um) and carry a current that is collected along the finger, so they count a third of their resistance over the length that the bus does not cover.
- The end strips of a cell serve one finger and the inner ones two, so the strips of a level count as r times the sum of the squared current shares (0.09 r for M1's twelve source strips, which is 8% more than r/12).
- Via3 to TopVia2 over a bus are all in parallel, and the bus counts a third of its end-to-end resistance with all its layers in parallel.

For example, M1's source has twelve strips with 12 Via1 each, so Via1 gives 0.09 x 9 ohm / 12 = 68 mohm.

| Path (typical, mohm) | Finger strips | Via1 | Via2 | Via3 | Via4 | TopVia1 | TopVia2 | Bus and strap | Total |
|---|---|---|---|---|---|---|---|---|---|
| M1 source to rfin | 24 | 68 (144) | 51 (192) | 24 (378) | 24 (378) | 21 (105) | 37 (30) | 4 | 251 |
| M1 drain to d1 | 27 | 75 (120) | 56 (160) | 24 (378) | 24 (378) | 21 (105) | 33 (33) | 12 | 272 |
| M2 source to vss | 48 | 37 (264) | 51 (192) | 18 (504) | 18 (504) | 17 (133) | 28 (40) | 3 | 218 |
| M3 drain to o2 | 4 | 20 (450) | 13 (669) | 6 (1464) | 6 (1464) | 5 (414) | 8 (135) | 50 | 113 |

The cut counts are in parentheses. Both of M1's paths are within the 0.3 ohm that the architecture asks for, at 0.25 and 0.27 ohm. The margin holds only at typical, since at the specification's highest via resistances (20 ohm for Via1 to Via4) the two paths would roughly double. Via1 and Via2 on the fingers are now the largest parts, and neither can grow without longer fingers.

The path from M2's drains through the mid plate to M3's sources has no port, and we only estimated it at about 0.2 ohm. Most of that is M2's 9 um fingers and the 1.2 um of bare Metal2 between each drain strip and the plate, which crosses M2's top gate bar.

## Shunt resistance

The channel of each shunt is its resistance, so the metal in series with it must stay small. The count follows the rules of the Straps table, with the same sheet and via resistances, for the path from the channel to the RF node and from vdd to the channel, at the drawn sizes. The Metal2 run between a finger's end and its band is 0.57 um of Metal2 alone (0.44 ohm/um). The shares of the strips are those of a cell with one finger per outer strip and two per inner strip, which gives a sum of squared shares of 1 and 0.5 for Msd1's drain and source, 0.5 and 0.375 for Msx's, and 0.1 and 0.095 for Mso2's. The cut counts are read from the GDS of `make layout`.

| Path (typical, ohm) | Finger strips | Via1 | Via2 | Band to node | Total |
|---|---|---|---|---|---|
| Msd1 channel to d1 | 0.42 | 1.50 (6) | 0.56 (16) | 0.05 | 2.53 |
| Msd1 vdd to channel | 0.21 | 0.75 (12) | 0.45 (20) | 0.16 | 1.57 |
| Msx channel to x | 0.23 | 0.64 (14) | 0.30 (30) | 1.17 | 2.34 |
| Msx vdd to channel | 0.17 | 0.48 (21) | 0.30 (30) | 0.10 | 1.05 |
| Mso2 channel to o2 | 0.05 | 0.13 (70) | 0.33 (27) | 0.01 | 0.52 |
| Mso2 vdd to channel | 0.04 | 0.12 (77) | 0.10 (92) | 0.93 | 1.19 |

The band column covers, for d1 and o2, the metal3 step into the bus. For x it is the band's Via3 and Via4 (30 each, 0.30 ohm each) and TopVia1 (4, 0.55 ohm) up to the x strap on TopMetal1 and TopMetal2. On the vdd side it is the band, the spine and the vdd strap in cg_stage. In cas_stage it is a third of Mso2's own 11 um of source band (0.05 ohm), the 17 um of metal3 to metal5 from the band's end to Cvdd's tab (0.25 ohm), the tab's four TopVia1 (0.55 ohm) and the plate to the pin. The bands of Msd1 and Msx kept their size when the fingers changed, so their band column is the count of the earlier drawing.

| Shunt | Series metal | Channel, typical | Share | Channel, slow_hot | Channel, fast_cold |
|---|---|---|---|---|---|
| Msd1 (w=5u ng=2) | 4.1 ohm | 396 ohm | 1.0% | 563 ohm | 263 ohm |
| Msx (w=12u ng=4) | 3.4 ohm | 168 ohm | 2.0% | 240 ohm | 113 ohm |
| Mso2 (w=70.4u ng=22) | 1.6 ohm | 28 ohm | 5.7% | 40 ohm | 18 ohm |

The channel resistances are scaled, not simulated. They were run at the earlier sizes, each device alone with its gate at 0, its source at vdd and 10 mV across the channel (a scratch deck run with `signoff sim ... --schematic` at typical, slow_hot and fast_cold, which the project does not keep): 495 ohm for Msd1 at 4 um, 101 ohm for Msx at 20 um and 302 ohm for Mso2 at 6.5 um at typical. That is 1980, 2020 and 1960 ohm um, nearly the same for fingers from 1.6 to 5 um wide, so each figure above is the earlier one scaled by the ratio of the widths.

Via1 on the strips is still the largest part of the d1 and x paths. Mso2's metal is the smallest in ohms, since its 22 fingers put many cuts in parallel, but its share is the largest, because its channel is only about 28 ohm, and 8.9% at fast_cold. Its metal was counted at 20 fingers (1.7 ohm) and scaled to 22. Extraction is capacitance only, so the simulated step does not see this metal. If Mso2 alone set the step at 6 GHz, its metal would take about 0.5 dB (20 log 1.056) off it at typical and 0.3 dB at slow_hot, and in fact less, because Rd3, Ld and the follower load o2 as well. At slow_hot the step on the extracted core is 10.42 dB in the sign-off run, so the drawn metal could take most of the margin there.

The shunts also put wiring capacitance on their nodes, mostly between the interleaved source and drain strips of the fingers. In the extraction of this drawing (`make extract`) d1 has 2.4 fF to vdd and 0.3 fF to shunt_g, x has 6.4 fF to vdd and 0.5 fF to shunt_g, and o2 has 23.2 fF to vdd and 2.7 fF to shunt_g. vdd is an AC ground, so these add to the node's capacitance. At the earlier sizes o2 had 4.2 fF to vdd, so most of Mso2's wiring came with its twenty fingers.

## Gate resistance

The gate networks are not in the extraction either, so they are counted by hand too. A finger contacted at both ends counts half of one end's series part plus a twelfth of its poly, (Rc + Rneck)/2 + Rsh W/(12 L). We take 7.0 ohm/sq for salicided GatPoly (the Rsil sheet resistance, same layer) and 15 ohm for a Metal1 contact on salicided GatPoly (SG13G2 Process Specification, Rev. 1.2, Rsil and contact resistance tables). Each finger end has one contact, and between the contact and the diffusion there is 0.07 um of the 0.3 um head and 0.07 um of the 0.13 um gate (0.8 square, 5.4 ohm). For M1's 5 um fingers that is (15 + 5.4)/2 + 7.0 x 5/0.13/12 = 10.2 + 22.4 = 32.6 ohm a finger, and 1.63 ohm for 20 in parallel.

The two Metal1 gate bars (0.21 um, 0.52 ohm/um each) are counted in parallel, fed from one end and loaded evenly, so a third of their end-to-end resistance. The feed is the Metal1 from the row's strap to the gate's capacitor (Cg1, Cc or Cg3) and the via stack onto it.

| Gate (typical, ohm) | Fingers | Poly and contacts | Gate bars | Feed | Drawn | Model, schematic | Model, extracted |
|---|---|---|---|---|---|---|---|
| M1 (g1 to Cg1) | 20 of 5 um | 1.63 | 1.15 (13.2 um) | 1.9 | 4.7 | 4 (10 instances) | 2 (20 fingers) |
| M2 (g2 to Cc) | 20 of 9 um | 2.53 | 1.15 (13.2 um) | 5.5 | 9.2 | 8 (5 instances) | 2 (20 fingers) |
| M3 (ib_g3 to Cg3) | 96 of 4 um | 0.29 | 5.11 (58.6 um) | 1.55 | 7.0 | 5 (8 instances) | 0.4 (96 fingers) |
| Follower, drawn like M1's row | 20 of 4 um | 1.41 | 0.96 (11 um) | about 1.9 | about 4.3 | 42 (1 instance) | not drawn |

The model columns are the kit's fixed gate resistance of about 40 ohm for each rfmode=1 instance (Gate resistance of one large RF device), divided by the number of instances. The schematic has ten, five and eight instances, and the extracted netlist has one instance per finger, so it shows the least. For the follower the 42 ohm of its single 20-finger instance is the schematic's value, and the drawn one is an estimate for a row like M1's with a feed like g1's.

The feeds are the 1.5 um g1 strap (5.8 um, 0.43 ohm) with its stack (40 cuts for each of Via1 to Via4, 0.90 ohm, and 4 TopVia1, 0.55 ohm), the g2 line (25.4 um of 1.5 um Metal1, 1.5 um of 0.21 um beside M2's dummy and 18 um of 1 um Metal1 up to the stack, 4.6 ohm, and 45 cuts a level, 0.80 ohm), and the 1.5 um ib_g3 strap (6.1 um, 0.45 ohm) with its stack (45 cuts a level and 8 TopVia1, 1.08 ohm). Before this drawing the g2 line was a single 0.21 um bar and its feed counted about 23 ohm. M3's bars are now its largest part, because its 58.6 um row is fed from the right end only. A second feed from the left strap would cut them to a quarter.

## DRC, LVS and extraction

Both cells were clean in the PDK's KLayout deck and matched their schematics in netgen. `signoff run signoff/cg_stage.toml` and `signoff run signoff/cas_stage.toml` ended SIGNOFF PASS on the drawing with the shunts at their earlier sizes, and again at the drawn sizes (in the CI run of a clean clone), with drc, lvs, pex and their gain rows passed (cg_stage.toml checks both cells, since its testbench loads x with the drawn cascode). That run gave 156 fF of extracted wiring in cg_stage and 406 fF in cas_stage (figures cg_stage.wiring_fF and cas_stage.wiring_fF), against 112 and 386 fF before the shunts were drawn. About 20 fF of the increase in cg_stage is between the vdd spine and straps and the substrate. At the drawn sizes the capacitors of the extracted netlists from `make extract` sum to 153 fF in cg_stage and 434 fF in cas_stage. With Mdn's source moved to sg, both cell runs ended SIGNOFF PASS again, with DRC at zero, LVS matched and 154 fF and 438.5 fF of wiring (cg_stage.wiring_fF and cas_stage.wiring_fF of `signoff run signoff/cg_stage.toml`). Extraction is capacitance only.

The kit's KLayout deck does not catch every wide-metal spacing error. With the 1.5 um g2 line drawn 0.19 um from M2's left dummy over a 1.1 um run (tests/cases/wide_spacing.patch), where M1.e asks 0.22 um, the deck (the kit's run_drc.py with its default rules and no density, run here on the patched cas_stage) reported no error, and Magic's full rules for the kit report M1.e there. The g2 line's 1.5 um part therefore ends 0.24 um from the dummy, and only its 0.21 um bar runs on beside it. tests/wide_spacing.test runs Magic's full rules on both drawn cells through scripts/wide_spacing.tcl, for the wide-metal spacing rules only (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR), and fails on any error; both cells have none, and the planted patch is found in its place. Magic's full rules also report Slt.c on the MIM plates and MIM.e, which the kit's deck passes; those reports were not examined here.

Note that most of the coupling from d1 to rfin (36 fF) and from mid to o2 (137 fF) sits between the interleaved source and drain strips of the fingers. The previous drawing of M1's row had 34 fF from d1 to rfin, and taking the buses off the finger ends removes only 2 fF of it (Magic extraction of the cell, tried on this drawing).

The extracted netlist is flat, with one transistor per finger, and signoff adds rfmode=1 to the fingers whose gate net has it in the schematic. tests/layout.test reads build/extracted/cg_stage.spice and cas_stage.spice (written by `make extract`) and checks that M1 and M2 have 20 fingers and M3 has 96, each with rfmode=1. M3's fingers are found by their gate net ib_g3, which Mr3 shares, and Mr3 is left out because its channel nets differ. It also checks that each shunt, and Mdp and Mdn in each cell, has the finger count and total width (within 1%) of its instance in build/netlist, with Mdn between shunt_g and sg, so the test follows the schematic when a shunt is resized.

## Block rows

Each drawn cell has a gain row of its own at 6 GHz, run at the four corners of the specification on its extracted netlist. bias_ref is not drawn, so its outputs are bench current sources at their typical values: 0.164 mA for ib_cg, 0.407 mA for ib_cas, 0.406 mA for the follower and 34.6 uA for ib_g3 (`signoff sim signoff/lna.toml startup --corner typical`, figures ib_cg_ua to ib_g3_ua). vdd is an ideal supply, as supply_decap holds it in the amplifier.

| Row | Testbench | Loads | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|---|---|
| x_gain | tb/cg_stage.spice | Ls, L1, L2, the drawn cas_stage with Ld | 7 dB or more | 8.63 dB (fast_cold) | 9.11 dB (slow_hot) |
| o2_gain | tb/cas_stage.spice | L2 on x, Ld, the follower of design/sf_buffer.sch built from kit devices | 2 dB or more | 9.92 dB (slow_hot) | 11.61 dB (slow_hot) |

The extracted figures are from the drawn sizes with L1 at 3.2 nH (the CI run of a clean clone, cell configurations), and the cell runs with sg drawn gave the same worst cases. The schematic figures were taken with the shunts at their earlier sizes and L1 at 2.83 nH. x_gain is the voltage gain from the available voltage of a 50 ohm source at rfin (half its EMF) to x, and o2_gain is v(o2)/v(x). The schematic figures are from `signoff sim signoff/cg_stage.toml cg_stage --corner typical,slow_cold,slow_hot,fast_cold --schematic` and the same for cas_stage, and the extracted ones from the same command without --schematic. Both testbenches hold lo low through 1 kohm, so the shunts are off and add only their capacitance. 6 GHz is the trough between stage 1's two resonances, so x_gain is low there by design. Both testbenches use the coils of design/lna.spice, which tests/coils.test checks. Note that the follower in tb/cas_stage.spice is a copy of the schematic's devices, so it must follow design/sf_buffer.sch when that changes.

## The amplifier on the extracted core

`signoff run signoff/lna.toml` simulates every testbench with the extracted cg_stage and cas_stage (capacitance only) and the other cells from their schematics. The first run on this drawing ended SIGNOFF FAIL on S11 (-5.99 dB at fast_cold) and on M3's margin at fast_cold. The cause was the 36 fF from d1 to rfin across M1's fingers, which the schematic does not have, and the coils and M1's current were retuned on the extracted core (doc/notes/drain_source_coupling.md). Rst was lowered at the same time (doc/notes/cascode_headroom.md). The full run after that ended SIGNOFF OPEN with only the model's row open, and the planted fault caught. Its figures at every corner are in doc/corners.md, and the README gives each row's worst case. The sign-off run on the drawing with the shunts is summarised in the datasheet and doc/corners.md.

Moving Mdn's source to sg leaves the amplifier as it was, since design/lna.spice ties sg to vss. We ran the sparam and mode testbenches at typical on the extracted core of both drawings with `signoff sim signoff/lna.toml BENCH --corner typical --samples 0`:

| Figure (typical, extracted core) | Mdn's source on vss | Mdn's source on sg |
|---|---|---|
| S21, lowest in band | 14.589 dB | 14.587 dB |
| S11, highest in band | -9.769 dB | -9.761 dB |
| Rollett K, lowest | 9.947 | 9.948 |
| gain step at 6 GHz (mode) | 14.534 dB | 14.533 dB |
| settle after lo's edge (mode) | 0.666 ns | 0.666 ns |

The small differences come from sg's own wiring capacitance (see Gain-step shunts). The mode run took 221 s on the shared machine, and the sparam run 13 s.

## Merged fingers

A transient on the extracted core is slow because Magic extracts every finger as an instance of its own (172 transistors in the two cells besides the dummies, 137 of them with rfmode=1). scripts/merge_fingers.tcl writes a copy of an extracted cell in which the parallel fingers of each device are one instance with m:

```
tclsh scripts/merge_fingers.tcl build/extracted/cas_stage.spice build/explore/merge/cas_stage.spice
```

Fingers are parallel when they share the model, the gate, the body, both channel nets (in either order) and every parameter but the junction sizes. A merged instance gets the mean ad, as, pd and ps of its fingers, with ad and as exchanged for a finger drawn the other way round, because m repeats the junctions of one finger. Shorted dummies are left out, and the wiring capacitors are copied as they are. Gate nets given after the output file keep their fingers apart, and the word rf keeps every rfmode=1 finger apart. The merged core has 14 transistors. A copy of signoff/cg_stage.toml with `extracted = "..."` on both cells passed lvs and pex with the merged netlists (154.1 and 438.5 fF of wiring, as from Magic).

We compared the merged core with Magic's on the sparam, noise and mode testbenches with `--samples 0`, with `signoff sim COPY BENCH --corner CORNER --samples 0`, where COPY is signoff/lna.toml with the extracted keys added:

| Testbench, corner | Figure | Magic's fingers | Merged | Time, Magic's | Time, merged |
|---|---|---|---|---|---|
| sparam, typical | S21 lowest, S11 highest, K | 14.587 dB, -9.761 dB, 9.948 | 14.589 dB, -9.759 dB, 9.948 | 13 s | 6.8 s |
| sparam, slow_hot | S21 lowest, S11 highest | 11.136 dB, -9.882 dB | 11.139 dB, -9.878 dB | 15 s for both corners | 3.6 s for both corners |
| sparam, fast_cold | S21 lowest, S11 highest, K | 17.541 dB, -8.665 dB, 8.002 | 17.541 dB, -8.665 dB, 8.001 | | |
| noise, typical | NF highest, high and low gain | 3.420 dB, 9.162 dB | 3.420 dB, 9.160 dB | 17 s | 3.8 s |
| noise, slow_hot | NF highest, high and low gain | 4.296 dB, 9.094 dB | 4.294 dB, 9.091 dB | 17 s for both corners | 5.7 s for both corners |
| noise, fast_cold | NF highest, high and low gain | 2.586 dB, 10.242 dB | 2.586 dB, 10.241 dB | | |
| mode, typical | step at 6 GHz, settle | 14.533 dB, 0.666 ns | 14.533 dB, 0.666 ns | 221 s | 13 s |
| mode, fast_cold | step at 6 GHz, settle | 19.101 dB, 1.333 ns | 19.101 dB, 1.333 ns | 278 s | 9.1 s |
| mode, slow_cold, with step_bias | step at 6 GHz, sg at the end | 12.160 dB, 1.000 mV | 12.157 dB, 1.000 mV | 84 s | 11 s |
| sparam_low, slow_cold, with step_bias | step at 6 GHz, its spread | 12.203 dB, 2.216 dB | 12.204 dB, 2.216 dB | 89 s | 8 s |

No figure moved by more than 0.01 dB, and the mode bench ran 8 to 30 times faster (wall times on the shared machine). The two slow_cold rows were run later, with step_bias in the circuit and `rshunt=1e12` in the benches' options (doc/notes/operating_point.md), on a copy of signoff/lna.toml without the extracted keys. The junction sizes matter. With the summed areas of the fingers on the m instance the step read 5.70 dB at typical, and with no areas at all (so that the kit computes them from w) it read 14.31 dB.

signoff/lna.toml now names the merged netlists as the cells' extraction (`extracted = "build/merged/CELL.spice"`), and `make merged`, which `make layout` includes, writes them from `signoff extract`. signoff's lvs and pex checks judge these netlists in every sign-off run, against the schematic and against Magic's capacitance.

## Planted fault

fault_drain_strap (tests/faults/drain_strap.patch) draws M1's drain strap with a 40 um by 40 um Metal1 plate over the substrate under Cg1, joined to the drain bus on metal3. It raises the extracted capacitance from d1 to vss from 11 fF to 93 fF. In a patched copy, `signoff sim signoff/lna.toml sparam --corner slow_hot,typical --samples 0` gave a lowest S21 in band of 4.68 dB at slow_hot and 8.01 dB at typical (12.41 and 15.01 dB unpatched), both at 10.6 GHz, while S11 got better. Those runs were made before the retune of the coils. The fault is caught by the s21 row, and the full run after the retune caught it again (faults passed). The patch was rebased onto the drawing with the shunts. It applies without fuzz, the patched cg_stage still matches in LVS, and DRC flags only the plate's missing slits (Slt.c.M1), as expected of a 40 um plate. Its context was moved by one line for the drawing with sg. In a patched copy of that drawing d1 has 92 fF to vss against 10 fF unpatched (`make extract`), and `signoff sim signoff/lna.toml sparam --corner slow_hot --samples 0` on the extracted core read a lowest S21 of 2.79 dB, so the s21 row still catches it.
