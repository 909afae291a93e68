# Operating point at slow_cold

## Failure

With step_bias in, sparam_low at slow_cold on the extracted core read a step of 10.57 dB at 6 GHz and a spread of 3.05 dB, against 12.16 dB from the mode bench at the same corner and 12.20 dB from sparam_low on Magic's unmerged netlist (`signoff sim signoff/lna.toml sparam_low --corner slow_cold --samples 0`, merged fingers). The low-gain operating point differed from the true one: rfin sat at 57 mV instead of 70 mV and the supply drew 17.46 mA instead of 17.04 mA, while M1 carried 3.17 mA. The missing 0.94 mA flowed through the 1 uF capacitor between rfin and port 1, which carries no current at DC.

## Cause

At slow_cold, dynamic and true gmin stepping fail on the whole circuit, and source stepping then stopped on "singular matrix: check node xdut.xstep.cz". cz is the node between step_bias's compensation capacitor CC and its zero resistor RZ, so its only DC path is the rppd. ngspice then falls back to a transient operating point, which ends before the 1 uF coupling capacitor and the 50 ohm port (a 50 us time constant) have settled, and returns that state as the operating point. Which of the two states a deck reached depended on the run (the order of ops and the netlist), so the merged and the unmerged netlists disagreed.

## Fix

The benches' SPICE options get `rshunt=1e12`, which puts 1 Tohm from every node to ground. Source stepping then completes at every op of sparam_low at slow_cold, no transient operating point is used, and the step reads 12.20 dB with a spread of 2.22 dB. The 1 pA per volt that it adds is far below every current in the circuit.

bias_ref also gets MLK, a 0.15/10 um PMOS that is always on and lifts the start-up node by about 0.1 uA while ng is low. Its start-up had relied on the supply ramp coupling through CS, so the dead state of the beta multiplier was a valid operating point. With MLK the dead state is no solution at DC, and MK sinks MLK's current once ng rises (start sits at about 20 mV at slow_cold, where MS is off).

## Mismatch draws at slow_cold

`make mismatch` runs 50 mismatch draws of the compression and sparam_low benches at slow_cold on the extracted core (`signoff sim signoff/lna.toml BENCH --corner slow_cold --samples 50 -j 2`), and doc/mismatch.md lists every draw. With rshunt and MLK in, every compression draw found its operating point by source stepping. Every sparam_low draw printed figures, but draw 23 took its low-gain operating point from a transient, which the bench did not notice:

| Draw 23, low gain | Transient operating point | DC operating point |
|---|---|---|
| current through rfin's 1 uF block | 0.976 mA | 0 |
| rfin | 59.4 mV | 73.0 mV |
| supply current | 17.12 mA | 16.67 mA |
| s11_max_db | -12.36 dB | -13.91 dB |
| step_6g_db | 12.16 dB | 12.49 dB |

A second set of 50 draws (`--seed 2`) had one more such draw, 20010, whose step read 11.85 dB instead of 12.18 dB.

### Cause

Dynamic and true gmin stepping fail at every operating point of these benches at slow_cold, so source stepping carries them all. With `set ngdebug` we saw it stall at 18.71% of the supply in draw 23 and at 18.74% in draw 20010, that is near 0.202 V with lo ramped alongside vdd. There step_bias's sg falls from 0.15 V to 0.05 V within 1 mV of supply, about 190 V/V at its steepest. A DC sweep of vdd from 0 to 1.08 V with lo following it passes the same point without trouble, and a sweep in 20 uV steps from 0.195 to 0.21 V gives the same sg upward and downward within 0.4 mV, so there is a single operating point on the way and a single one at 1.08 V. Any small change of the path also finds it (a nodeset of ng and pg, a nodeset of out1, sg held at 1.25 mV). The circuit is not at fault, and step_bias was left as it is.

### Fix

sparam_low first set `itl2=200` in its deck. ngspice allows a source step at least 100 Newton iterations whatever itl2 says, but itl2 also decides when the step is widened or narrowed, so the value changes the path as well as the limit. With it, 150 draws (seeds n, 10000 + n and 20000 + n for n up to 50) found their operating points without a transient, and the dB figures of the draws that had found theirs before moved by 0.0001 dB at most. We tried gmin at 100 pS first, as in the compression bench. It mended draw 23 but sent draws 19 and 45 to a transient, so it is not used. The compression bench found every operating point in 100 draws (seeds n and 20000 + n) and keeps its settings.

Both benches now print no figure when the block on rfin carries more than 1 uA at one of their op commands, because a true operating point puts no current through it. The transient that ngspice falls back on lasts 10 us against the block's 50 us through port 1, so a false point leaves it carrying most of the current with which it started. The case tests/cases/transient_op.spice turns off every DC method to force such a point, and the tests step-transient-op and compression-transient-op check that it is refused. The operating points that the sp, ac and tran analyses compute for themselves cannot be read by the bench, so the record of `make mismatch` counts every draw whose run.log says "Transient op started" as a miss.

### Also seen

M2's margin under mismatch at slow_cold is under its 50 mV in 6 of the 50 compression draws (41.0 mV at worst, draw 50), against 58.3 mV at the nominal point. The margin_m2 row is held at the nominal point only, so the sign-off does not see it. Note that M2's 20 fingers are one instance in build/merged and share one draw against Mr2's own (doc/mismatch.md), so these draws overstate the spread that silicon will have.

## itl2 for every bench

After step_bias was resized for fast_hot_high (doc/notes/step_bias_range.md), the compression bench in low gain at slow_cold passed its explicit operating point by source stepping, but the operating points that its ac and tran analyses compute for themselves failed source stepping and fell back to a transient. It read 1.94 dB of compression against 0.24 dB from a true operating point. `itl2=200` mends that case as well, so it moved from the sparam_low deck into the [spice] options of signoff/lna.toml, where every bench takes it.

With step_bias in its final sizes and itl2 at 200 for every bench, `make mismatch` finds the operating point in 50 of 50 compression draws and 49 of 50 sparam_low draws at slow_cold (doc/mismatch.md). In sparam_low draw 32 the low-gain op after `alter` fails source stepping and then the transient as well, so the bench prints nothing and the record lists it as a miss. The same draw finds its operating point with itl2 at 100, 300 or 500 (step 11.48 dB), so the failure is the path that source stepping takes at this one value and not a missing solution. We keep 200, which the 150 earlier draws and every sign-off run pass with, and list the draw.
