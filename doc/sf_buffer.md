# sf_buffer

The buffer is a source follower that takes the cascode output o2 and drives the mixer input at rfout (50 ohm in parallel with 100 fF). Cin couples o2 to the follower gate g, so the buffer's bias does not depend on the DC level at o2. The follower Msf has its drain at vdd and its source at fs. Its DC current sinks to vss through the choke Lf, an ind_q10 model in design/lna.spice, and Cout couples fs to rfout. With a choke in place of a current sink the follower has no Vdsat stack under it, which keeps its headroom at the slow corners.

The gate bias comes from Mrep, one finger of Msf's row with the same finger width and length. Mrep is diode-connected and fed with 0.4 mA at ib by the PMOS mirror of bias_ref. Its source resistor Rrep is 20 times the DC resistance of Lf, so Mrep sees the same source drop as Msf, and the 20 to 1 finger ratio sets 8 mA in Msf. Rbias carries the gate voltage from ib to g.

## Ports

| Port | Connects to |
|---|---|
| o2 | cascode output (shunt-peaked load, about 0.9 V DC) |
| fs | follower source, Lf to vss outside the cell |
| rfout | mixer input, 50 ohm and 100 fF |
| ib | 0.4 mA sourced by bias_ref |
| vdd, vss | supply |

## Devices

| Device | Kind | Size | Value |
|---|---|---|---|
| Msf | sg13_lv_rf_nmos, rfmode=1 | 20 fingers of 4 um, L = 0.13 um | 8 mA |
| Mrep | sg13_lv_nmos | 1 finger of 4 um, L = 0.13 um | 0.4 mA |
| Rrep | rsil | w = 2 um, l = 50.4 um | 180 ohm |
| Rbias | rppd | w = 0.5 um, l = 7.5 um | 4.0 kohm |
| Cin | cap_cmim | 22 x 22 um | 0.73 pF |
| Cout | cap_cmim | 52 x 52 um | 4.1 pF |
| Cwg, Cwfs, Cwout | cparasitic | | 8 fF on g, 5 fF on fs, 20 fF on rfout |
| Lf (outside) | ind_q10 | | 5 nH, 9.0 ohm DC |

The wire loads are estimates. Each MIM has its bottom plate on its second pin, which is g for Cin and rfout for Cout, and the plate's capacitance is included in Cwg and Cwout.

We chose Lf = 5 nH because the gain hardly changes above it, while its DC drop and the error of the replica both grow with it. At 3.1 GHz Lf is 97 ohm against the 50 ohm load.

## Gain

The follower gives about 4.7 dB of loss from o2 to rfout, more than the 3.5 dB first budgeted (doc/notes/follower_gain.md). Its bulk is at vss, so gmb works against gm, and its gate-drain overlap loads o2 directly. Wider fingers buy little gain for much more load on o2, so the loss is made up in the cascode. The node gains in doc/budget.rst give the buffer's share at 3.1, 6 and 10.6 GHz.

## Stability

A follower with a capacitive source load shows a negative resistance at its gate at high frequency. Here the damping comes from the gate resistance of the kit's RF model (rfmode=1), which adds a fixed resistance of about 40 ohm to each instance, so Msf is kept as one 20-finger device rather than split into cells. Note that with rfmode=0 the same schematic shows a negative real part at o2 above about 11 GHz. If the drawn device has less gate resistance than the model, a series gate resistor of about 17 ohm of rsil restores the damping. The ringing bench (tb/ringing.spice) kicks o2 at every corner and checks that the ring dies out.

## Bias accuracy

Rrep is rsil, with +3100 ppm/K and its own corner spread, while the DC resistance of the ind_q10 model is a fixed resistor, so the replica tracks Lf only approximately. Msf also sits at a larger Vds than Mrep. Both errors are a few percent at each corner, and they add to the spread of ib itself.
