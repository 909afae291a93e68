# Limba

Limba is a 3.1 to 10.6 GHz low-noise amplifier for the UWB ranging receiver of a sensor-node radio, built from sg13_lv devices of IHP SG13G2 at 1.2 V. Its input stage is common-gate, and its drain load has two parallel resonances that hold the load near the device's rds across the band. The input then matches 50 ohm at a transconductance near 2/Rs, and the noise figure stays flat up to the top of the band instead of climbing near 10 GHz as a cascode's does (Shim et al., Design of Full Band UWB Common-Gate LNA, Section II). A shunt-peaked cascode fills the mid-band droop, a source follower drives the mixer, and a self-biased beta multiplier sets every current.

```
                               L2 (x to vdd)            Ld (ldp to vdd)
                                    |                        |
  rfin --+------+----------+  d1    |   x   +-----------+  o2  +-----------+  fs
         |      | cg_stage |---L1---+------>| cas_stage |----->| sf_buffer |--+--> rfout
     Ls (to vss)+----+-----+                +-----+-----+      +-----+-----+  |    50 ohm || 100 fF
                     | ib_cg                      | ib_cas           | ib_buf  Lf (to vss)
                     +----------- bias_ref -------+------------------+
                             supply_decap across vdd and vss
```

The leaf cells are xschem schematics in design/, and the top level (design/lna.spice) and the inductor model (design/ind_q10.spice, Q of 10 at 5.73 GHz) are hand-written SPICE. The five inductors are lumped models outside the cells.

## Results

Each row's worst figure over the four corners of the specification, from one full `signoff run signoff/lna.toml` on the extracted core: cg_stage and cas_stage from their layouts (capacitance extracted by Magic), bias_ref, sf_buffer and supply_decap from their schematics. signoff's own status line reads "met on the schematic" for such a run, because three cells have no layout. doc/corners.md gives every row at every corner from the same run.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| S21, lowest in band | 10 dB or more | 12.25 dB | slow_hot | extracted, sparam |
| S11, highest in band | -8 dB or less | -8.43 dB | fast_cold | extracted, sparam |
| NF, highest in band | 4.5 dB or less | 4.34 dB | slow_hot | extracted, noise |
| NF spread in band (typical only) | 1.0 dB or less | 0.45 dB | typical | extracted, noise |
| compression at 6 GHz, -21 dBm | 1 dB or less | 0.28 dB | slow_cold | extracted, compression |
| Rollett K, 0.1 to 30 GHz | above 1 | 3.94 | fast_cold | extracted, sparam |
| abs(Delta), 0.1 to 30 GHz | below 1 | 0.58 | fast_cold | extracted, sparam |
| supply current (typical only) | 24 mA or less | 20.4 mA | typical | extracted, function |
| 6 GHz tone gain from a supply ramp | 10 dB or more | 13.4 dB | slow_hot | extracted, function |
| bias start-up (100 ns and 10 us ramps) | 2 us or less | 0.26 us | slow_cold | schematic (bias_ref), startup |
| start-up under mismatch (20 samples) | 2 us or less | 0.27 us | slow_cold | schematic (bias_ref), startup |
| S11 under mismatch (10 samples) | -8 dB or less | -10.25 dB | typical | extracted, sparam |
| idle ringing after a kick at o2 | 1% or less | 7.5e-6 | fast_cold | extracted, ringing |
| model S21 error at 6 GHz | 1 dB or less | not built | | model |

The project's own rows from the same run:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Vds - Vdsat of M1, M2, M3, follower at the trough of the tone | 50 mV or more | 0.73, 0.054, 0.081, 0.56 V | slow_hot, slow_cold, fast_cold, slow_cold |
| S11 under mismatch at fast_cold (10 samples) | -8 dB or less | -8.23 dB | fast_cold |
| NF under mismatch at slow_hot (10 samples) | 4.5 dB or less | 4.41 dB | slow_hot |
| compression under mismatch at slow_cold (10 samples) | 1 dB or less | 0.30 dB | slow_cold |
| M1's and the follower's mirror ratios | 19 to 21 | 19.29 and 20.77 | fast_cold, typical |
| x gain at 6 GHz, cg_stage alone (signoff/cg_stage.toml) | 7 dB or more | 9.4 dB | slow_hot |
| o2 gain at 6 GHz, cas_stage alone (signoff/cas_stage.toml) | 2 dB or more | 11.5 dB | slow_hot |

These figures hold for the specification's coil (ind_q10 with no winding capacitance) and ports (50 ohm, 100 fF on rfout, nothing on rfin). doc/sensitivity.md repeats sparam and noise with every coil self-resonant at 25 GHz and with 100 fF of pad on rfin, and NF at slow_hot misses there. The crossings of the ranges are in doc/crossings.md (extracted core) and doc/crossings_schematic.md, the stage currents in doc/currents.md and the input P1dB in doc/p1db.md. Rows and items still unmet stand in signoff/pending.

The datasheet (doc/datasheet.md) explains the design, doc/budget.rst gives the node gains and noise shares at typical and slow_hot, doc/layout.md the drawn core, doc/faults.md the planted faults and doc/design_review.rst the review findings with their fixes.

## Building and testing

```
make         # netlists from xschem, then every bench at typical
make test    # Tcl tests of the benches' measurements, then signoff run on each configuration
make budget datasheet plots   # regenerate doc/budget.rst, doc/corners.md (after make test) and doc/plots (needs gnuplot)
make layout layout_plots      # the drawn core into build/gds, and its pictures in doc/plots
make crossings crossings_schematic sensitivity p1db currents   # runs outside CI, each with its record in doc/
make touchstone               # .s2p files with noise parameters in build/touchstone, checked against the noise bench
```

`make test` is what CI runs (.ci/run). It needs ngspice 45, xschem, Magic, Netgen, KLayout with $PYTHON_EXE (the Python that has the klayout module), tclsh with tcllib, and the IHP SG13G2 kit under $PDK_ROOT.

The project's sign-off is `signoff`, a tool that the project needs and does not contain. `signoff run signoff/lna.toml` simulates every bench at the four corners of signoff/lna.limits.toml, with the mismatch runs, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
