# sf_buffer

The buffer is a source follower that takes the cascode output o2 and drives the mixer input at rfout (50 ohm in parallel with 100 fF). Cin couples o2 to the follower gate g, so the buffer's bias does not depend on the DC level at o2. The follower Msf has its drain at vdd and its source at fs. Its DC current sinks to vss through the choke Lf, an ind_q10 model placed outside the cell (`x1 fs vss ind_q10 l=5n`). Cout couples fs to rfout.

The gate bias comes from Mrep, one finger of Msf's row with the same finger width and length. Mrep is diode-connected and fed with 0.5 mA at ib by the PMOS mirror of bias_ref. Its source resistor Rrep is 20 times the DC resistance of Lf, so Mrep sees the same source drop as Msf and the 20 to 1 finger ratio sets 10 mA in Msf. Rbias carries the gate voltage from ib to g.

## Ports

| Port | Direction | Connects to |
|---|---|---|
| o2 | in | cascode output (shunt-peaked load, 0.85 to 1.0 V DC) |
| fs | inout | follower source, Lf to vss outside the cell |
| rfout | out | mixer input, 50 ohm and 100 fF |
| ib | in | 0.5 mA sourced by bias_ref |
| vdd | supply | |
| vss | supply | |

## Devices

| Device | Kind | Size | Value |
|---|---|---|---|
| Msf | sg13_lv_rf_nmos, rfmode=1 | 20 fingers of 4 um, L = 0.13 um | 10 mA, gm 50 mS |
| Mrep | sg13_lv_nmos | 1 finger of 4 um, L = 0.13 um | 0.5 mA |
| Rrep | rsil | w = 2 um, l = 50.4 um | 180 ohm |
| Rbias | rppd | w = 0.5 um, l = 7.5 um | 4.0 kohm |
| Cin | cap_cmim | 22 x 22 um | 0.73 pF |
| Cout | cap_cmim | 52 x 52 um | 4.1 pF |
| Cwg, Cwfs, Cwout | cparasitic | | 8 fF on g, 5 fF on fs, 20 fF on rfout |
| Lf (outside) | ind_q10 | | 5 nH, 9.0 ohm DC |

The wire loads are estimates. Each MIM has its Metal5 (bottom) plate on its second pin, which is g for Cin and rfout for Cout, and the plate's area capacitance (about 7 aF/um2) is included in Cwg and Cwout.

We chose Lf = 5 nH because the gain hardly changes above it (about 0.05 dB at 3.1 GHz from 5 to 10 nH), while its DC drop and the error of the replica both grow with it. At 3.1 GHz Lf is 97 ohm against the 50 ohm load and carries about 2 mA of signal current in quadrature with the load current.

## Results

All figures below are from the schematic netlist in a standalone ngspice testbench: vdd from an ideal source, 0.5 mA into ib from an ideal source, o2 driven from 0.95 V through 250 ohm, Lf as above, and rfout loaded with 50 ohm and 100 fF. The gain is v(rfout)/v(o2), and the capacitance at o2 is Im(Y)/omega of the impedance looking into o2 at 6 GHz. The bias time constant is 1/(2 pi f) at the -3 dB point of the transfer from ib to g. The signal current is the peak drain current swing in a transient at 3.1 GHz, scaled to 0.2 V peak at rfout.

| Figure (schematic) | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Msf DC current (mA) | 10.38 | 9.77 | 11.14 | 9.45 |
| gate g (V) | 0.922 | 0.985 | 1.010 | 0.853 |
| fs (V) | 0.093 | 0.088 | 0.100 | 0.085 |
| Msf Vds (V) | 1.107 | 0.992 | 0.980 | 1.235 |
| gain at 3.1 GHz (dB) | -5.00 | -4.89 | -5.28 | -4.94 |
| gain at 6 GHz (dB) | -4.73 | -4.64 | -5.03 | -4.65 |
| gain at 10.6 GHz (dB) | -4.63 | -4.55 | -4.96 | -4.53 |
| capacitance at o2, 6 GHz (fF) | 62.0 | 63.4 | 64.2 | 60.7 |
| lowest Re(Zin) at o2, 0.1 to 30 GHz (ohm) | +24.5 at 27.9 GHz | +23.6 at 26.4 GHz | +24.2 at 25.3 GHz | +25.3 at 29.9 GHz |
| loss across Cout at 3.1 GHz (dB) | 0.52 | 0.45 | 0.45 | 0.59 |
| gate bias time constant (ns) | 3.4 | 4.0 | 4.1 | 2.8 |
| signal current at 0.2 V peak (mA) | 4.1 | 4.2 | 4.2 | 4.1 |
| least Vds over a cycle at 3.1 GHz (V) | 0.87 | 0.75 | 0.75 | 0.99 |

The gain budget allots about -3.5 dB to the buffer at 6 GHz, and the schematic gives -4.6 to -5.0 dB. The follower alone gives -3.6 dB, because gm is 50 mS into about 50 ohm and the body effect (gmb of 6 mS) takes its share with the bulk at vss. The 35 fF of gate-drain overlap in Msf goes straight to vdd and is not bootstrapped, so it sets a floor under the load at o2. Widening Msf adds gm slowly and Cgd linearly. The table shows the trade at typical (Cin of each row sized as listed, Rbias 4 kohm):

| Finger width | Cin | Gain at 6 GHz | Capacitance at o2 | Bias RC |
|---|---|---|---|---|
| 4 um | 0.38 pF | -5.37 dB | 57.8 fF | 2.0 ns |
| 4 um | 0.73 pF | -4.73 dB | 62.0 fF | 3.4 ns |
| 4 um | 1.35 pF | -4.39 dB | 64.5 fF | 6.0 ns |
| 5 um | 0.73 pF | -4.59 dB | 70.6 fF | 3.5 ns |
| 6 um | 1.01 pF | -4.25 dB | 81.1 fF | 4.7 ns |
| 7 um | 1.94 pF | -3.84 dB | 93.2 fF | 8.7 ns |

Even 7 um fingers with 1.94 pF stay at -3.84 dB, with 93 fF at o2 and a bias RC of 8.7 ns. We kept 4 um fingers and 0.73 pF, and the missing 1.2 dB must come from the earlier stages.

## Stability

The real part of the impedance looking into o2 stays positive from 0.1 to 30 GHz at every corner, so the cell has no series gate resistor. The damping comes from the gate resistance of the kit's RF model (rfmode=1), which adds a fixed 40 ohm (rgo) per device whatever the finger count, plus the channel's non-quasi-static term. With rfmode=0 the same schematic shows Re(Zin) below zero from 10.9 GHz and down to -8.1 ohm at 24.3 GHz (typical), and -7.9 to -8.5 ohm at the other corners. If the drawn device turns out to have less gate resistance than the model, a 17 ohm rsil in series with the gate (w = 2 um, l = 3.7 um) keeps Re(Zin) at +5.5 ohm (typical) and +2.0 ohm (fast_cold) even with rfmode=0, and costs 0.05 dB at 6 GHz and 0.1 dB at 10.6 GHz with rfmode=1.

## Bias accuracy

Msf's current follows ib with the ratios below. The spread over corners comes mostly from Rrep, an rsil with +3100 ppm/K and a corner spread, while the DC resistance of ind_q10 is a fixed resistor. At slow_hot Rrep drops 20 mV more than Lf and Msf runs 7% above the ratio of typical, and at fast_cold it drops 24 mV less and Msf runs 9% below. The 4% excess at typical comes from Msf's larger Vds (1.1 V against the replica's 0.83 V).

| ib | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| 0.40 mA | 8.42 mA | 7.91 mA | 8.97 mA | 7.76 mA |
| 0.50 mA | 10.38 mA | 9.77 mA | 11.14 mA | 9.45 mA |
| 0.625 mA | 12.80 mA | 12.07 mA | 13.84 mA | 11.54 mA |

At nominal ib the current stays within 0.91 to 1.07 times typical. With ib at the ends of its own 0.8 to 1.25 range the two errors add, which gives 0.75 times typical (7.8 mA) at fast_cold with a low ib and 1.33 times at slow_hot with a high ib. The 8 mA floor for the -21 dBm tone then fails at fast_cold, so bias_ref should not deliver its lowest current at that corner.

## Not yet done

The testbench above is not in tb/ and the project's benches have not been run with this cell. Noise, mismatch of the replica, and the crossings of the specification's ranges were not simulated.
