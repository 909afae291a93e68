# Verilog-A model

model/lna.va is a behavioural two-port of Limba for records too long to run on transistors. It has a noiseless 50 ohm input, an input noise source, a cubic term, a rational S21 built from four biquads, and a Thevenin output behind r_out. The signal path is

```
rfin -- r_in to ground
  |
  +-- v = V(rfin) + vn --> u = v - c3 v^3 --> H(p) = gain * biquad 1 * ... * biquad 4 --> 2 H u behind r_out --> rfout
```

with p = s/(2 pi f_norm). Every state is a ddt() node, so ac, .noise, .sp and tran all see the same filter. A small reverse conductance (g_reverse) feeds rfout back into rfin so that S12 is not zero and Rollett's K stays finite on the model.

The noise is vn^2 = vn_cm2 x^-2 + vn_c0 + vn_c2 x^2 + vn_c4 x^4 in V^2/Hz with x = f/f_norm, made from white_noise and three flicker_noise terms (exponents 2, -2 and -4). The x^-2 term lets NF fall from 3.1 GHz before it rises again, as the circuit's does. A ddt()-filtered noise node would be wrong in .noise, which is why the shape is a polynomial. On a noiseless 50 ohm source the model's noise factor is F = 1 + vn^2/(k T0 50), because vn sits at the input node and the source EMF sees it doubled.

The cubic acts on the input voltage, not on the EMF. For y = x - c3 x^3 the input IIP3 amplitude is A^2 = 4/(3 c3), and P_IIP3 = A^2/(2 * 50 ohm).

## Ports and parameters

| Port | Meaning |
|---|---|
| rfin | input, r_in to ground |
| rfout | output, 2 H(s) (v - c3 v^3) behind r_out |

Every parameter is an instance parameter. The defaults are the fit at typical on the extracted core (the run in the table below).

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| r_in | 50 | ohm | input resistance, noiseless |
| r_out | 24.97 | ohm | output resistance, noiseless, from S22 at f_norm less the 100 fF load |
| g_reverse | 1e-6 | S | reverse conductance from rfout into rfin |
| f_norm | 6e9 | Hz | frequency that normalises p and x |
| gain | -4.856 | | overall gain of the filter |
| c3 | 43.30 | 1/V^2 | a3/a1 of the cubic on the input voltage |
| vn_c0, vn_c2, vn_c4, vn_cm2 | 1.99e-19, 1.24e-21, 0, 1.06e-20 | V^2/Hz | input noise terms |
| a0_k, a1_k | fitted | | biquad k's denominator p^2 + a1 p + a0 (k = 1 to 4) |
| b0_k, b1_k, b2_k | fitted | | biquad k's numerator b2 p^2 + b1 p + b0, unit gain at f_norm |

A biquad with every coefficient at 1 passes its input unchanged.

## Fit

The fit is scripts/fit.tcl (tcllib math::linearalgebra), called by the model bench at every corner from the circuit's own runs in the jigs of the sparam, noise and compression benches:

- S21 and S22 from .sp, 0.5 to 15 GHz in 100 MHz steps. r_out comes from S22 at 6 GHz, with the 100 fF load removed. S21 is divided by the jig's output divider, 2 Z_L/(Z_L + r_out) with Z_L = 50 ohm || 100 fF, and fitted by Sanathanan-Koerner iterations as eight poles over eight zeros in p. Unstable poles are mirrored into the left half plane and the numerator is fitted again. Poles and zeros are then grouped into biquads, the slowest zeros with the slowest poles, each scaled to unit gain at f_norm.
- NF from .noise, 3.1 to 10.6 GHz, turned into vn^2 and fitted by least squares relative to each point. Each subset of the four terms is solved, smallest first, and the best fit with no negative term is kept.
- The fundamental at rfout from the compression transient at -27, -21 and -17 dBm (48 settling and 12 kept cycles at 6 GHz, at a 4 ps step ceiling). With A the model's input amplitude (half the EMF), out/A = a1 - (3/4) a3 A^2 is fitted for a1 and a3, and c3 = a3/a1.

The circuit's NF is highest at 3.1 GHz at every corner (3.50 dB against 3.11 dB at 10.6 GHz at typical), dips in the middle of the band and rises again. The x^-2 term follows that fall. A polynomial in x^2 with no negative term could not, and with the three terms alone the NF error was up to 0.39 dB. With the fourth term it is 0.18 dB at worst.

## Loading it in ngspice

`make model` compiles it with OpenVAF into build/model/lna.osdi. Load that in .spiceinit (`osdi 'build/model/lna.osdi'`) or with `pre_osdi build/model/lna.osdi` in .control, since `osdi` inside .control comes too late. The bench writes each corner's parameters as .param lines named lna_NAME into parameters.spice in its run folder, and the instance takes them by name:

```
.include parameters.spice
.model lna_fit lna_model
n1 rfin rfout lna_fit gain={lna_gain} c3={lna_c3} r_out={lna_r_out} vn_c0={lna_vn_c0} ...
```

Every parameter must be passed this way. Any that is left out takes the typical default. scripts/fit.tcl can also be run by hand on three tables (`tclsh scripts/fit.tcl SPARAM NOISE TONES PARAMS`).

## Model bench

tb/model.tcl is the command bench `model` of signoff/lna.toml. At its corner it runs the circuit's .sp, .noise and the three tones, fits, and then runs the model in the same jigs: .sp, .noise, the -21 dBm tone, and two tones at 5.95 and 6.05 GHz of -30 dBm each. Each tone and IM3 product (5.85 and 6.15 GHz) is divided by the model's own gain at its frequency, and the lower of the two IIP3 figures is printed. It prints no figure, and exits non-zero, when any run or the fit fails. One corner takes about 2 minutes on the extracted core, three quarters of it in the circuit's tone transients.

| Figure | Meaning |
|---|---|
| s21_error_db | abs(S21 of the model - S21 of the circuit) at 6 GHz, dB (the specification's row, 1 dB or less) |
| iip3_dbm | IIP3 of the model from the two-tone run (the specification's stretch row, -8 dBm or more) |
| s21_circuit_db, s21_model_db | S21 at 6 GHz |
| s21_band_error_db | worst abs(S21 error) from 3.1 to 10.6 GHz |
| s21_fit_error_db | worst error of the biquads against the fit's target from 0.5 to 15 GHz |
| nf_error_db | worst abs(NF error) from 3.1 to 10.6 GHz |
| compression_circuit_db, compression_model_db, compression_error_db | compression at -21 dBm and its error, model less circuit |
| a3_over_a1 | c3 |
| iip3_cubic_dbm | IIP3 from 4/(3 c3), as a check on iip3_dbm |
| r_out | fitted output resistance, ohm |

## Results

The model bench at each corner in one full `signoff run signoff/lna.toml` (the model fitted to, and compared with, the extracted core: cg_stage and cas_stage from their layouts, sf_buffer, bias_ref and supply_decap from their schematics).

| Corner | S21 circuit (dB) | S21 error at 6 GHz (dB) | S21 error in band (dB) | NF error (dB) | Compression circuit / model (dB) | c3 (1/V^2) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| typical | 16.21 | 0.004 | 0.018 | 0.09 | 0.229 / 0.225 | 43.3 | -5.15 |
| slow_cold | 15.55 | 0.002 | 0.020 | 0.10 | 0.277 / 0.280 | 53.7 | -6.10 |
| slow_hot | 13.46 | 0.004 | 0.011 | 0.18 | 0.224 / 0.220 | 42.0 | -5.01 |
| fast_cold | 18.36 | 0.020 | 0.047 | 0.03 | 0.208 / 0.225 | 43.5 | -5.18 |

The S21 row holds at every corner by a wide margin, and the IIP3 meets the stretch row by 1.9 dB at slow_cold, where the cubic is strongest. A pure cubic puts the input P1dB 9.6 dB below IIP3, near -14.8 dBm at typical, which is close to the -14.7 to -15.8 dBm that the p1db bench finds on the transistors (doc/p1db.md). The cubic folds over above about -10 dBm of input, so the model must not be driven harder than that. doc/faults.md gives the model's figures at typical with the follower's planted fault.
