# step_bias wind-up at start-up

With step_bias as first resized (folded first stage, 12.2 pF on sg), the start-up bench read settle_us of 1.65 us with the 100 ns ramp and 1.82 us with the 10 us ramp at typical, and 2.63 us at worst over the 20 mismatch draws at typical, 7 of them over 2 us (`signoff sim signoff/lna.toml startup --corner typical --schematic`). Before step_bias it read 0.14 to 0.26 us.

## Cause

The first stage integrates, and whenever the target for sg is below zero it drives out1 to its upper limit, about 0.8 V. MN2 needs that much gate to hold MP2's 20 uA at 1 mV, which is where the loop rests at the slow corners by design. When the target comes back above zero, the error at the input is only about 2 mV, because the replica's drop hardly changes between sg at 0 and at 70 mV, and out1 takes over 1 us to come back down to 0.28 V.

Both ramps pass through this state. With the 10 us ramp the target is below zero while vdd is under about 1.12 V, so out1 winds up during the ramp. With the 100 ns ramp, pb starts at vdd and is pulled down only by MNB's 10 uA, so the first stage wakes up late. MP2 lifts sg to 0.28 V first, and when the stage does wake, its cascodes drive out1 up before the mirror gate has charged, MN2 slams sg to the floor, and out1 winds up to 0.59 V.

## What was tried

Each attempt was a candidate netlist in place of the schematic's, run on the loop and start-up benches at the four corners. None of the candidates is kept.

1. An ideal clamp on out1 (a behavioural source) at 0.6, 0.5 and 0.4 V gave 1.62, 1.50 and 1.36 us with the 10 us ramp at typical. It raised the floor at slow_cold to 2.05, 3.99 and 16.0 mV, against 1.04 mV before, because MN2 alone needs out1 near 0.6 V or more to keep sg near 1 mV. A plain clamp cannot be tight enough.
2. A smaller CC (16 x 16 um, RZ 1.5 times longer) gave 1.54 and 1.45 us at typical, but the phase margin at fast_cold fell to 52 deg.
3. A switched floor, an inverter pair on out1 that turned on a pull-down on sg and a diode clamp on out1, gave 1.20 and 1.28 us at typical. At slow_cold it chattered between its threshold and the clamp, and the 10 us ramp read 3.98 us. Any target between the floor and about 20 mV would give a limit cycle.
4. A PMOS clamp from out1 into a resistor that drove the pull-down leaked 20 nA from out1 at its operating point. Every nanoampere into out1 moves sg by about 0.18 mV at typical, so a clamp must stay under about 2 nA there.

## Fix

The floor and clamp described in doc/step_bias.md (Floor and clamp) replace the switch with a continuous path. MSN's current, copied into a resistor, gives a voltage that is exponential in out1. It turns on a wide pull-down on sg (MFL), and a tap at 0.6 of it drives a narrow clamp on out1 (MCL), so out1 stops within 0.2 V of its operating point and the floor stays under 1 mV. This gave 1.20 and 1.26 us at typical, and 1.36 us at worst under mismatch. CPB on pb then let the first stage wake with the supply at the 100 ns ramp. The figures of the kept design are in doc/step_bias.md (Results): 0.74 and 1.12 us at typical, 1.32 us at worst under mismatch at typical and 0.27 us at slow_cold, with sg within 0.6 mV of its earlier value at every corner.
