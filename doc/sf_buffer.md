# sf_buffer

The buffer is a source follower that takes the cascode output o2 and drives the mixer input at rfout (50 ohm in parallel with 100 fF). Cin couples o2 to the follower gate g, so the buffer's bias does not depend on the DC level at o2. The follower Msf has its drain at vdd and its source at fs. Its DC current sinks to vss through the choke Lf, an ind_q10 model in design/lna.spice, and Cout couples fs to rfout. With a choke in place of a current sink the follower has no Vdsat stack under it, which keeps its headroom at the slow corners.

The gate bias comes from Mrep, one finger of Msf's row with the same finger width and length. Mrep is diode-connected and fed with 0.4 mA at ib by the PMOS mirror of bias_ref. Its source resistor Rrep stands for the DC resistance of Lf (20 times Lf's 5.1 ohm, less 14% for the replica's lower Vds), so Mrep sees the same source drop as Msf, and the 20 to 1 finger ratio sets 8 mA in Msf (8.42 mA at typical, doc/currents.md). Rbias carries the gate voltage from ib to g.

## Schematic

![sf_buffer schematic](schematics/sf_buffer.svg)

The picture is written by `make schematics` from design/sf_buffer.sch. The R= beside each resistor is the kit symbol's nominal for the drawn w and l at typical, for reading only.

## Ports

| Port | Connects to |
|---|---|
| o2 | cascode output, from the shunt-peaked load |
| fs | follower source, Lf to vss outside the cell |
| rfout | mixer input, 50 ohm and 100 fF |
| ib | 0.4 mA sourced by bias_ref |
| vdd, vss | supply |

## Devices

| Device | Kind | Size or value | Why |
|---|---|---|---|
| Msf | sg13_lv_rf_nmos, rfmode=1 | 80/0.13 um, 20 fingers of 4 um | gm near 45 mS at 8 mA. Wider fingers add more Cgd at o2 than they add gain |
| Mrep | sg13_lv_nmos | 4/0.13 um, 1 finger | one finger of Msf's row, 0.4 mA sets 8 mA |
| Rrep | rppd | 2.27 x 0.5 um, 88 ohm | rppd at its shortest is nearly flat, like Lf's DC resistance |
| Rbias | rppd | 0.5 x 7.5 um, 3.99 kohm | gate bias RC of 4.1 ns at worst |
| Cin | cap_cmim | 22 x 22 um, 0.73 pF | ten times the load on g. More buys little gain and slows the bias |
| Cout | cap_cmim | 52 x 52 um, 4.1 pF | loses 0.6 dB at most at 3.1 GHz |
| Cwg, Cwfs, Cwout | cparasitic | 8 fF on g, 5 fF on fs, 20 fF on rfout | estimated wiring and the Metal5 plates of Cin and Cout |
| Lf (outside) | ind_q10 | 2.84 nH, 5.1 ohm DC | the follower's choke, set in design/lna.spice |

The wire loads are estimates. Each MIM has its bottom plate on its second pin, which is g for Cin and rfout for Cout, and the plate's capacitance is included in Cwg and Cwout.

Lf was first chosen at 5 nH, because the gain hardly changes above it while its DC drop and the error of the replica both grow with it. The retune on the extracted core brought it to 2.84 nH (doc/notes/drain_source_coupling.md), which is 55 ohm at 3.1 GHz against the 50 ohm load.

## Gain

The follower loses about 5 dB from o2 to rfout (5.4, 5.0 and 4.9 dB at 3.1, 6 and 10.6 GHz in the budget bench at typical on the schematic), more than the 3.5 dB first budgeted (doc/notes/follower_gain.md). Its bulk is at vss, so gmb works against gm, and its gate-drain overlap loads o2 directly. Wider fingers buy little gain for much more load on o2, so the loss is made up in the cascode. The node gains in doc/budget.rst give the buffer's share at 3.1, 6 and 10.6 GHz.

## Stability

A follower with a capacitive source load shows a negative resistance at its gate at high frequency. Here the damping comes from the gate resistance of the kit's RF model (rfmode=1), which adds a fixed resistance of about 40 ohm to each instance, so Msf is kept as one 20-finger device rather than split into cells. Note that with rfmode=0 the same schematic shows a negative real part at o2 above about 11 GHz. If the drawn device has less gate resistance than the model, a series gate resistor of about 17 ohm of rsil restores the damping. The ringing bench (tb/ringing.spice) kicks o2 at every corner and checks that the ring dies out.

## Bias accuracy

The DC resistance of the ind_q10 model is a fixed resistor. Rrep is rppd at its shortest, where about a third is contact resistance, so it moves by about 7% over process and little over temperature (doc/notes/replica_tracking.md). Msf also sits at a larger Vds than Mrep, which the 14% taken off Rrep offsets at typical. The follower's ratio to its replica stays between 20.43 and 20.77 at the four corners of the specification (row ratio_sf, full run on the extracted core) and reaches 21.70 at the crossing fast_cold_rc_slow (doc/currents.md).
