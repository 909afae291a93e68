# Drain-voltage sensitivity of the reference

The first cut of bias_ref (1 to 4 beta multiplier with plain PMOS mirrors and 0.5 um devices) moved from 0.74 to 1.31 times its typical current over the four corners in exploratory runs of the block alone, which the project does not keep, against the 0.8 to 1.25 that the stage budgets need.

## Cause

In weak inversion the sg13_lv_nmos current depends strongly on its drain voltage. With an ideal mirror, lifting M2's drain from 0.25 V to 0.6 V raised the reference current by 26%. The plain mirror let M1 and M2 sit at different Vds, and that difference moved with the supply and the corner.

## Fix

MD lifts the cascode bias one weak-inversion Vgs above ng, MC2 cascodes M2 so that it sees M1's Vds, and the PMOS mirror is a self-cascode (M3 over M3B, M4 over M4B). The devices are 1 um long against DIBL. The output currents ib_cg, ib_cas and ib_buf now stay at 0.85 to 1.21 times typical over the four corners (startup bench with the 100 ns ramp, bias_ref on the schematic, full `signoff run signoff/lna.toml`). ib_g3 is left out, since it is meant to collapse where the cascode gate stack clamps.
