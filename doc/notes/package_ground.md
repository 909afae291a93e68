# Ground inductance in a package

A common-gate input has no ground of its own to hide behind. M1's gate is held by Cg1 to the IP's vss, its bulk and every other stage sit on the same vss, and the source is rfin. When the input signal returns on the board and the IP's vss reaches the board through an inductance, the output current (rfout's load is on the board) flows back through that inductance into supply_decap. The die then moves against the input's ground by jwL times the output current, and that voltage lands between rfin and M1's gate, which closes a loop from the output to the input. With the final drawing the loop has its least Rollett K near 10.5 GHz, inside the band, at fast_cold in high gain, where the gain is highest.

The package bench therefore returns rfin's port on the IP's vss (ground pads beside rfin, tied to vss on the die), and that is the rule that the datasheet gives. `make package` also measures the case without it, with port 1 on the board beside the output port, and searches for the largest inductance between vss and the board that keeps K above 1 at every corner (doc/package.md). The design review of the extracted core found it under 50 pH. We aimed to raise it toward 0.1 nH.

## Attempts

Each attempt was a scratch copy of the package bench with one element added, port 1 on the board, at fast_cold in high gain, on the extracted core of the final drawing before the decoupling at the cold ends of L2 and Ld was added. It was not kept in the project. Without any change the least K is 1.87 at 20 pH, 0.69 at 40 pH and -0.14 at 100 pH.

1. More damping between vdd and vss on the die, so that the output current's return sees a lossy path: an RC of 2, 5 or 10 ohm in series with 5 or 20 pF across vdd and vss. K at 40 pH was 0.63 to 0.66, slightly worse than without it.
2. M1's gate held to the input's ground instead of vss, emulated with a capacitor from g1 to the board of 5 or 20 pF beside Cg1. K at 40 pH rose to 0.86 and 1.03, but at 100 pH it stayed below 0 (-0.14 and -0.22). The gate is not the only path: M1's bulk, Ls and the drain load all ride on vss, so only a whole input stage on the input's ground would help, which means a ground port of its own on cg_stage and lna.
3. The design review of the extracted core had already tried a resistor in series with Cg1, from 0.001 to 100 ohm, with no effect.

## Outcome

The tolerance stays at 25 pH, with K crossing 1 near 30 pH at fast_cold (doc/package.md has the corner-by-corner search), and the rule that rfin's ground pads are tied to vss on the die stays the way to use the block. With that rule, 0.3 nH between vss and the board leaves K at 11.95 or more at every corner in both modes (with the decoupling at the coils' cold ends and step_bias in its final sizes, test-chip run of `make package`, extracted core). A separate input ground (attempt 2 carried through the whole input stage) is the remaining design option, and it changes the ports of cg_stage and lna.
