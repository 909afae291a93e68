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

None yet, and the circuit is unchanged. The pair needs more drain-source voltage at high supply and 85 C. Raising the fold nodes with a smaller drop across RPC would give it that, but RPC was set so that MF1 and MF2 keep 0.3 V at slow_cold, so any change has to be checked against both ends. The row step stays pending at this crossing.

A schematic run of sparam_low at fast_cold_rc_slow (`signoff sim tb/crossings.toml sparam_low --corner fast_cold_rc_slow --samples 0 --schematic`) reads a spread of 3.22 dB, over the 3 dB row, while the extracted core reads 2.76 dB there. The row is judged on the extracted core, so it is met.
