# Limba datasheet

Limba is a 3.1 to 10.6 GHz low-noise amplifier for a UWB ranging receiver, built from sg13_lv devices of IHP SG13G2 at 1.2 V. The core (cg_stage and cas_stage) is drawn, and every figure here comes from a run with both cells extracted from their layouts and bias_ref, sf_buffer and supply_decap as schematics, unless it says otherwise. Each figure names the bench that made it.

## How it works

The input stage is a common-gate device M1, whose source is the input rfin and whose gate is AC-grounded by a 5 pF MIM. Its drain load has two parallel resonances. At the lower one, near 3 GHz, L1 is nearly a short and L2 resonates with the capacitance at d1 and x, and Rd2 across L2 sets the load resistance. At the upper one, near 10 GHz, L2 is open and the capacitance at d1, L1 and the capacitance at x form a pi network, lightly damped by Rd1 across L1. Between the two the load stays close to M1's rds, so the input resistance (rds + Z_L)/(1 + gm rds) stays near 2/gm and the noise factor near 1 + gamma/2 (Shim et al., Design of Full Band UWB Common-Gate LNA, Section II, equations 1 and 2). The DC path of M1 is vdd, L2, L1, M1 and Ls, so only the inductors' DC resistance (about 37 ohm, 0.18 V at 4.75 mA) sits in it.

The second stage is a cascode (M2, and M3 with its gate from a small replica stack that is clamped at vdd) with a shunt-peaked load, Rd3 in series with Ld. It takes x through Cc, which is ten times M2's input capacitance, so little of the signal is lost in the coupling divider. The source follower Msf, with the choke Lf as its sink, drives the 50 ohm and 100 fF of the mixer's input through Cout.

A self-biased beta multiplier in weak inversion (bias_ref) feeds each stage's replica through a PMOS mirror. Each replica is one finger of its RF device's row, with a source resistor of 20 times the DC resistance under that device, so the mirror sees the same drop as the RF device.

| Stage | Device | Current at typical | Set by |
|---|---|---|---|
| common gate | M1, ten cells of 2 x 5 um | 3.3 mA | ib_cg, 0.16 mA, 20 to 1 |
| cascode | M2, five cells of 4 x 9 um | 7.6 mA | ib_cas, 0.41 mA, 20 to 1 (18.7 as built) |
| follower | Msf, 20 x 4 um | 8.4 mA | ib_buf, 0.41 mA, 20 to 1 |

The supply current is 20.4 mA at typical (function bench, extracted core, in the full `signoff run`), against the specification's 24 mA. doc/currents.md gives the stage currents at every corner and crossing. The replicas, the reference core and the follower running a few percent above its ratio make up the rest.

## Ports

| Port | Function |
|---|---|
| rfin | RF input, 50 ohm, DC-coupled; it sits on the drop across Ls (about 60 mV) and must not be tied to ground |
| rfout | RF output, AC-coupled, into 50 ohm and 100 fF |
| vdd | 1.08 to 1.32 V |
| vss | ground |

## Inductors

| Inductor | Between | Value |
|---|---|---|
| Ls | rfin and vss | 14.2 nH |
| L1 | d1 and x | 2.83 nH |
| L2 | x and vdd | 7.05 nH |
| Ld | ldp and vdd | 1.15 nH |
| Lf | fs and vss | 2.84 nH |

All five are the lumped ind_q10 model: L in parallel with Rp = 20 w0 L, in series with Rs = w0 L/20, with w0 = 2 pi 5.73 GHz. Q peaks at 10 at 5.73 GHz and is 8.4 at the band edges, and Rs (1.8 ohm/nH) is the DC resistance. Both resistors make noise. The model has no winding capacitance, so self-resonance is not modelled, and a real coil of 9.9 nH must resonate well above 10.6 GHz for these figures to hold.

## Performance at typical

tt, 1.2 V, 27 C, extracted core, from the full `signoff run signoff/lna.toml` (doc/corners.md gives every row at the four corners from the same run).

| Figure | Limit | Typical | Bench |
|---|---|---|---|
| S21, lowest in band | 10 dB or more | 15.6 dB | sparam |
| S11, highest in band | -8 dB or less | -10.5 dB | sparam |
| NF, highest in band | 4.5 dB or less | 3.51 dB | noise |
| NF spread in band | 1.0 dB or less | 0.45 dB | noise |
| compression, -21 dBm at 6 GHz | 1 dB or less | 0.23 dB | compression |
| Rollett K, 0.1 to 30 GHz | above 1 | 4.9 | sparam |
| abs(Delta), 0.1 to 30 GHz | below 1 | 0.55 | sparam |
| supply current | 24 mA or less | 20.4 mA | function |
| 6 GHz gain from a supply ramp | 10 dB or more | 16.1 dB | function |

These hold for the specification's coil (ind_q10, no winding capacitance) and its ports (50 ohm, 100 fF on rfout, no pad on rfin). doc/sensitivity.md gives the same rows with a coil self-resonance of 25 GHz and with 100 fF on rfin.

![S-parameters at typical](plots/sparam.png)

![Noise figure at typical](plots/noise.png)

The plots come from the curves bench at typical on the extracted core (`make plots`). doc/corners.md gives every row at each of the four corners, from the last `signoff run`, and doc/budget.rst gives the node gains and the shares of the noise factor at 3.1, 6 and 10.6 GHz.

## Noise

The shares of the noise factor come from the budget bench on the schematic (doc/budget.rst), because the extracted devices are renumbered and cannot be named. At typical and 6 GHz the noise factor is about 2.2, and M1's channel takes 0.43 of the excess. Rd1 and Rd2 take 0.22, M2 0.13, M1's body and gate current 0.13 and its gate resistance 0.09. At 3.1 GHz Rd2 matters more (0.36), since it sets the load at the lower resonance. At 10.6 GHz M1's channel and M2 grow to 0.54 and 0.20 while the damping resistors fall to 0.05, so NF stays flat across the band. The extracted core reads about 0.2 dB lower than the schematic at typical, mostly because its fingers are simulated one by one with less gate resistance. The kit's RF model gives each instance a fixed gate resistance, so M1 and M2 are split into RF cells to share it (doc/notes/gate_resistance.md).

## Stability

Rollett K stays above 3.9 and abs(Delta) below 0.58 from 0.1 to 30 GHz at every corner on the extracted core. Because K at the ports says nothing of a loop inside the amplifier, the ringing bench starts from the operating point, kicks o2 with 4 fC, and runs 100 ns with a 2 ps step ceiling. The bench integrates with the trapezoidal rule, which does not damp a ring numerically. The ring at rfout has died to below 1e-5 of its first peak-to-peak at every corner on the extracted core (doc/corners.md).

## Touchstone files

`make touchstone` writes build/touchstone/limba_CORNER.s2p at each of the four corners, on the extracted core. The jig is the S-parameter bench's (50 ohm ports, 100 fF on rfout, supply through the 1 nH bond wire), swept from 0.5 to 15 GHz in 100 MHz steps. Each file holds the S block in RI format and a Touchstone v1 noise block over the whole sweep. ngspice's sp analysis refers its noise to the circuit temperature, so the bench rescales Fmin - 1 and Rn to T0 = 290 K, as the noise bench's NF is defined. The target stops if NF with a 50 ohm source, computed from the file's noise parameters at 6 GHz, differs from the noise bench's NF there by more than 0.1 dB.

Noise parameters at 6 GHz from the files (touchstone and noise benches, `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`, extracted core):

| Corner | Fmin (dB) | abs(Gamma_opt) | angle (deg) | Rn/50 | NF at 50 ohm (dB) | NF, noise bench (dB) |
|---|---|---|---|---|---|---|
| typical | 2.86 | 0.292 | 15.2 | 0.626 | 3.143 | 3.143 |
| slow_cold | 2.38 | 0.292 | 16.8 | 0.484 | 2.627 | 2.627 |
| slow_hot | 3.68 | 0.317 | 16.3 | 0.913 | 4.066 | 4.066 |
| fast_cold | 2.12 | 0.249 | 15.0 | 0.395 | 2.285 | 2.285 |

The files are not kept in the project.

## Not yet done

The Verilog-A model and its agreement row are not built yet. They stand in signoff/pending with the crossing and sensitivity misses. The planted faults are described in doc/faults.md.
