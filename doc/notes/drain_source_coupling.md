# Drain-to-source coupling of M1 on the drawn core

The first extraction of the frozen core broke the input match. On the schematic S11 was -9.4 dB at fast_cold, and on the extracted core -6.7 dB, with its worst point near 9.3 GHz where S21 peaked at 22 dB (`signoff sim signoff/lna.toml sparam --corner fast_cold`, before the retune below). S21 and NF got better at the same time, by about 1 dB and 0.4 dB.

## Cause

The kit's generator draws each source and drain strip of M1 on Metal1 over the full 5 um finger, 0.35 um from its neighbour. Magic extracts 1.64 fF across each source-drain gap (a 20-finger device drawn alone in a scratch cell), so the core carries 36 fF from d1 to rfin. The schematic has none of it. In a common-gate stage d1 swings in phase with rfin and about ten times larger, so the 36 fF looks like roughly -0.3 pF at rfin, largest where the drain load peaks at its upper resonance. The same path feeds the drain back into the source, which is where the extra gain came from.

## Fix

The strips cannot move apart at 0.13 um gate length, and a 150 fF MIM on rfin to cancel the negative capacitance was tried and rejected (S11 at fast_cold -8.95 dB, but NF at slow_hot 4.74 dB). The coils and M1's current were retuned on the extracted core instead (a coordinate search in a scratch script that ran sparam and noise at the four corners, not kept):

| | Before | After |
|---|---|---|
| Ls | 10.1 nH | 14.2 nH |
| L1 | 3.55 nH | 2.83 nH, which moves the upper resonance up and lowers the drain gain near 9 GHz |
| L2 | 9.9 nH | 7.05 nH |
| Ld | 1.12 nH | 1.15 nH |
| Lf | 3.56 nH | 2.84 nH |
| Rd1, Rd2 | 11 kohm, 370 ohm | 10 kohm, 340 ohm |
| M1 | 4.0 mA | 3.3 mA, which raises Rin where the coupling pulls it down |

The replica resistors of M1 and the follower were rescaled with Ls and Lf, so both mirror ratios stay near 20. With these values the extracted core gives S11 of -8.43 dB at fast_cold and NF of 4.34 dB at slow_hot, the two rows with the least margin. Note that M1 now runs well under the 5 mA of the plan, so the S11 margin at fast_cold comes at the cost of NF at slow_hot.
