# Gain step at fast_hot_high

## Failure

At the crossing fast_hot_high (ff, 1.32 V, 85 C, resistors and capacitors at bcs) the step at 6 GHz reads 16.94 dB on the mode bench and 17.01 dB on sparam_low, over the 16 dB ceiling (`make crossings`, extracted core, doc/crossings.md). Its spread across the band is 1.67 dB and stays within its row. At every other crossing the step lies between 10.91 and 14.46 dB.

## Cause

step_bias only holds the shunts to its rppd reference while its loop has gain. The loop bench at the same crossing reads a DC loop gain of -12.8 dB with sg at 51 mV, against 39 to 51 dB at the three crossings where the loop holds (slow_cold_high, typical_rc_slow and fast_cold_rc_slow). sg is well off the floor that the slow crossings show (1 to 2 mV with about -60 dB of loop gain), so the loop has run out of range at its top. sg cannot rise as far as the reference asks, so the shunts stay too strong and pull S21 at 6 GHz from 16.59 dB in high gain to -0.42 dB in low gain (sparam and sparam_low).

To see which part of step_bias runs out, we ran one operating point of the mode deck in low gain at fast_hot_high with step_bias's internal nodes printed (a scratch copy of the run's deck, not kept in the project), and the same at fast_cold_rc_slow for comparison.

| Node or figure | fast_hot_high | fast_cold_rc_slow |
|---|---|---|
| sg | 50 mV | 428 mV |
| drop across the replica (vdd to rep) | 25.1 mV | 28.4 mV |
| drop across RREF (vdd to res) | 31.7 mV | 28.9 mV |
| replica against its reference | 0.79 | 0.98 |
| tail of the input pair | 0.96 V | 0.94 V |
| fold nodes f1 and f2 | 1.07 and 1.08 V | 1.13 V |
| out1 | 0.21 V | 0.26 V |

The input pair MI1 and MI2 sits with its gates 25 to 32 mV under vdd, so its tail is high, and the fold nodes are held at pc plus the Vsg of the cascodes MC1 and MC2. At fast_hot_high this leaves the pair 0.11 V from drain to source, against 0.19 V at fast_cold_rc_slow, which at 85 C puts it at the edge of saturation. That points to the pair's headroom, not to the rppd reference or the output stage, as what limits the loop there. fast_hot_low shows the same loss of gain (-14.1 dB, sg at 12 mV), but at 1.08 V the shunts are weaker and the step stays at 14.46 dB.

## Fix

Four sizes in step_bias changed together, each tried first on the loop and mode benches at fast_hot_high and at the four corners with a scratch copy of the netlist (`signoff sim tb/crossings.toml loop|mode --corner X --samples 0`).

- RPC went from 23.1 to 5 um (12 to 2.7 kohm), so the cascode gates sit 30 mV rather than 0.13 V under pb and the fold nodes rise. The pair keeps 0.19 V from drain to source at fast_hot_high. On its own this raised the loop gain there from -12.8 to 10.2 dB.
- MN2 went from 40/0.5 to 16/1 um. The wide, short MN2 held out1 at 0.19 V at fast_hot_high, which left the mirror ML2 at the edge of saturation and cut the first stage's gain to 21 dB. With the narrower, longer MN2 out1 sits at 0.25 V and the loop gain there is 29 dB. MSN follows MN2 at 0.8/1 um, a twentieth of its width as before. The floor is now MFL's, so MN2 no longer has to be wide.
- The slower output stage recovers sg more slowly after the shunts' gate charge (a time constant of about 55 ns at fast_hot_high), so CL went from 12.2 to 24 pF (127 x 127 um), which halves the kick, and CC from 0.6 to 0.86 pF to keep the phase margin at fast_cold at 66 deg.
- RREF went from 5.14 to 5.4 um (701 to 735 ohm). This moves sg at typical from 0.08 to 0.12 V, away from the floor, where the loop gain is 34 dB rather than 23 dB and the start-up with a 10 us ramp settles in 1.35 us rather than 1.7 us, and it brings the step at typical to 12.9 dB.

With these sizes the step reads 12.94, 12.01, 11.28 and 13.03 dB at typical, slow_cold, slow_hot and fast_cold and 13.63 dB at fast_hot_high (mode, extracted core, scratch runs before the sign-off run). In the sign-off run that followed the step reads 12.94, 12.01, 11.28 and 13.03 dB at the four corners, and `make crossings` reads 10.97 to 13.88 dB over the eight crossings, 13.63 dB at fast_hot_high with 28.8 dB of loop gain there (doc/crossings.md).

A schematic run of sparam_low at fast_cold_rc_slow (`signoff sim tb/crossings.toml sparam_low --corner fast_cold_rc_slow --samples 0 --schematic`) reads a spread of 3.22 dB, over the 3 dB row, while the extracted core reads 2.76 dB there. The row is judged on the extracted core, so it is met.
