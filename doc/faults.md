# Planted faults

Each planted fault is a slip that a designer could make, kept as a patch in tests/faults/ and listed as a [[fault]] in signoff/lna.toml. signoff applies the patch to a copy of the project, runs the entry's build there, simulates the named row at every corner, and counts the fault as caught when an item that passes on the clean project fails on the copy. A row that prints no figure at a corner fails there, so a fault that kills the bias at one corner is enough.

| Fault | Patch | Slip | Build | Caught by |
|---|---|---|---|---|
| fault_startup_dead | startup_dead.patch | MS's gate tied to vss | make netlists | startup row |
| fault_follower_half | follower_half.patch | the follower's replica Mrep drawn with two fingers | make netlists | ratio_sf row |
| fault_drain_strap | drain_strap.patch | M1's drain strap drawn as a 40 by 40 um Metal1 plate | make layout | s21 row |

The full `signoff run signoff/lna.toml` whose figures stand in README.md caught all three faults (faults check PASS, 3 of 3): fault_startup_dead by the startup row, where no settle_us was printed at slow_cold with either ramp, fault_follower_half by ratio_sf at 12.11 to 12.60, and fault_drain_strap by s21 at 7.52 dB at slow_hot. The tables below come from an earlier `signoff run signoff/lna.toml --only faults -j 2`, which runs each fault's row on the patched copy and the whole specification on the clean project, with cg_stage and cas_stage from their extracted layouts and the other cells from their schematics. That run took 53 minutes, most of it the clean specification. Its patches were written against the schematics before they were redrawn with wires, and they gave the same netlists as the patches in tests/faults/ now. Where a figure comes from another run, the text says so.

## fault_startup_dead

The patch removes the wire from the net start to MS's gate in design/bias_ref.sch and puts a vss label on the gate pin. MS then never conducts, and the supply ramp no longer pulls pg down.

The reference still leaves its zero state by itself at three corners, because M1 and M2 of the core conduct at zero gate voltage (doc/bias_ref.md). It stays dead at slow_cold only, where the startup bench prints no figure, so the startup row fails there and the fault is caught. At the other corners the start-up with the 100 ns ramp takes two to four times as long, still well inside the 2 us limit.

| Corner | Ramp | settle_us, clean | settle_us, fault |
|---|---|---|---|
| typical | 100 ns | 0.144 | 0.376 |
| typical | 10 us | 0 | 0 |
| slow_cold | 100 ns | 0.257 | no figure (reference off) |
| slow_cold | 10 us | 0.230 | no figure (reference off) |
| slow_hot | 100 ns | 0.198 | 0.398 |
| slow_hot | 10 us | 0 | 0 |
| fast_cold | 100 ns | 0.112 | 0.403 |
| fast_cold | 10 us | 0 | 0 |

We did not make the zero state stable at every corner to catch the fault more widely, for the reason given in doc/bias_ref.md.

## fault_follower_half

The patch changes two lines of design/sf_buffer.sch, Mrep's `w=4u` and `ng=1`, to `w=8u` and `ng=2`. Mrep still carries ib, so its Vgs falls and the follower, which copies that Vgs, runs at about 0.6 times its current rather than half, because the replica's source drop across Rrep is now larger than the follower's across Lf.

Follower current (i_sf_ma) and ratio_sf from the currents bench, extracted core. The faults run gave the ratios below, and `signoff sim signoff/lna.toml currents --corner CORNER --samples 0` on the clean project and on a patched copy gave the same ratios and the currents:

| Corner | i_sf_ma, clean | i_sf_ma, fault | ratio_sf, clean | ratio_sf, fault |
|---|---|---|---|---|
| typical | 8.42 | 5.15 | 20.77 | 12.48 |
| slow_cold | 7.20 | 4.42 | 20.43 | 12.11 |
| slow_hot | 7.10 | 4.29 | 20.62 | 12.15 |
| fast_cold | 10.12 | 6.28 | 20.65 | 12.60 |

The compression row does not catch this fault. The follower still carries the -21 dBm tone's signal current at the lower bias, and compression rises by only 0.03 to 0.05 dB, while the small-signal gain at 6 GHz falls by 0.55 to 0.69 dB. The fault is therefore caught by the project's ratio_sf row, which holds the follower's current against its replica's to 19 to 21.

Compression at 6 GHz with the -21 dBm tone, extracted core. The clean figures are from the run named above. The fault's figures are from `signoff sim signoff/lna.toml compression --corner CORNER --samples 0` on a patched copy of the project.

| Corner | compression_db, clean | compression_db, fault | gain_ac_db, clean | gain_ac_db, fault |
|---|---|---|---|---|
| typical | 0.229 | 0.264 | 16.21 | 15.57 |
| slow_cold | 0.277 | 0.322 | 15.55 | 14.90 |
| slow_hot | 0.224 | 0.260 | 13.46 | 12.77 |
| fast_cold | 0.208 | 0.241 | 18.36 | 17.81 |

The fault also moves the model. We ran the model bench at typical on the clean project and on a copy with the patch applied (`signoff sim signoff/lna.toml model --corner typical --samples 0`, extracted core). The cubic term grows by 12% and IIP3 falls by 0.5 dB, because the follower distorts more at its lower current, as the transistors' own compression in the table above shows. The fitted output resistance rises with the follower's lower transconductance.

| Figure (model, typical) | clean | fault |
|---|---|---|
| a3_over_a1 (1/V^2) | 43.30 | 48.47 |
| iip3_dbm | -5.15 | -5.65 |
| r_out (ohm) | 24.97 | 30.15 |
| s21_model_db at 6 GHz | 16.21 | 15.57 |
| compression_model_db at -21 dBm | 0.225 | 0.253 |

## fault_drain_strap

The layout fault is described in doc/layout.md. It patches layout/core.tcl, so its build is make layout. Lowest S21 in band from the sparam bench:

| Corner | s21_min_db, clean | s21_min_db, fault |
|---|---|---|
| typical | 15.62 | 10.78 |
| slow_cold | 14.88 | 9.70 |
| slow_hot | 12.25 | 7.52 |
| fast_cold | 17.79 | 13.50 |
