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

Figures at the typical corner (tt, 1.2 V, 27 C), from the schematic, made by `make` (one run of each bench through `signoff sim`). The rows are the specification's and are judged at every corner by `signoff run`. Rows still unmet stand in signoff/pending with their best figure.

| Row | Limit | Typical | Source |
|---|---|---|---|
| S21, lowest in band | 10 dB or more | 14.8 dB | schematic, sparam |
| S11, highest in band | -8 dB or less | -10.5 dB | schematic, sparam |
| NF, highest in band | 4.5 dB or less | 3.20 dB | schematic, noise |
| NF spread in band | 1.0 dB or less | 0.44 dB | schematic, noise |
| compression at 6 GHz, -21 dBm | 1 dB or less | 0.32 dB | schematic, compression |
| Rollett K, 0.1 to 30 GHz | above 1 | 8.8 | schematic, sparam |
| abs(Delta), 0.1 to 30 GHz | below 1 | 0.70 | schematic, sparam |
| supply current | 24 mA or less | 21.8 mA | schematic, function |
| 6 GHz tone gain from a supply ramp | 10 dB or more | 14.9 dB | schematic, function |
| bias start-up (100 ns and 10 us ramps) | 2 us or less | 0.14 us | schematic, startup |
| S11 under mismatch (10 samples) | -8 dB or less | -10.2 dB worst | schematic, sparam |
| idle ringing after a kick at o2 | 1% or less | below 1e-6 | schematic, ringing |
| model S21 error at 6 GHz | 1 dB or less | not built | model |

Every transistor row is also met at the other three corners on the schematic (doc/corners.md). cg_stage and cas_stage are drawn (doc/layout.md), and `signoff run` judges every row on their extracted netlists. The model and the two planted circuit faults are not built yet and stand in signoff/pending. The layout fault (a drain strap drawn as a plate) is a [[fault]] of signoff/lna.toml.

The datasheet (doc/datasheet.md) explains the design and gives the curves, and doc/budget.rst the node gains and noise shares.

## Building and testing

```
make         # netlists from xschem, then every bench at typical
make test    # Tcl tests of the benches' measurements, then signoff run on each configuration
make budget datasheet plots   # regenerate doc/budget.rst, doc/corners.md (after make test) and doc/plots (needs gnuplot)
make layout layout_plots      # the drawn core into build/gds, and its pictures in doc/plots
```

`make test` is what CI runs (.ci/run). It needs ngspice 45, xschem, tclsh with tcllib, and the IHP SG13G2 kit under $PDK_ROOT.

The project's sign-off is `signoff`, a tool that the project needs and does not contain. `signoff run signoff/lna.toml` simulates every bench at the four corners of signoff/lna.limits.toml, with the mismatch runs, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
