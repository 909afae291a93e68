# bias_ref and supply_decap

## Reference core

bias_ref is a self-biased beta multiplier. M1 and M2 (four times M1) run in weak inversion at about 25 uA, so the drop across R1 is n Vt ln 4 and the current is n Vt ln 4 / R1. R1 is rsil, whose +3100 ppm/K follows the slope of Vt, so the current stays nearly flat from -40 to 85 C. Most of what is left over the corners is the rsil corner itself (wcs is 1.14 times typical, bcs 0.86 times).

The lv NMOS turned out to be very sensitive to its drain voltage in weak inversion. With an ideal mirror and L = 1 um, moving M2's drain from 0.25 V to 0.6 V raised the reference current by 26%. The core therefore keeps M1 and M2 at equal Vds. MD, a copy of M1 stacked on it, lifts ncas one weak-inversion Vgs above ng, and MC2 (3.5 times MD) cascodes M2 so that nd2 sits near ng + I R. The PMOS mirror is a self-cascode (M3 over M3B, M4 over M4B), which holds both top devices at the same Vds whatever the supply does. An earlier cut without these measures (L = 0.5 um, plain mirror) moved from 0.74 to 1.31 times typical over the corners.

## Output mirrors

The outputs hang off two PMOS branches. Each is fed by an NMOS copy of M1 (MNA, MNB) with its own cascode (MCNA, MCNB), so the copy sees M1's Vds. MPA is the unit of MOCG (10x) and MOCAS (8x), and MPB the unit of MOBUF (20x).

The buffer replica sits at 0.90 V at both slow corners, which leaves MOBUF only 0.18 V at 1.08 V. No PMOS of reasonable size is saturated there with margin, so we make the unit work at the output's low Vds instead. MCA and MCB are cascodes with their gates on ng that pin the units' drains (pda, pdb) near the replica voltages, so the unit copies the output's operating point even where the output is close to triode. At typical and fast_cold both sides are saturated and only channel-length modulation is left.

| Port | Typical | Load (in the stage, and in the testbench) |
|---|---|---|
| ib_cg | 0.25 mA | diode-connected sg13_lv_nmos 5/0.13 um, 140 ohm rsil under its source |
| ib_cas | 0.20 mA | diode-connected sg13_lv_nmos 4/0.13 um, source at vss |
| ib_buf | 0.50 mA | diode-connected sg13_lv_nmos 5/0.13 um, 180 ohm rsil under its source |
| vdd, vss | | supply |

## Start-up

CS couples the net start up with the supply ramp, and MS pulls pg down until the loop runs. MK, a small copy of M1, then empties start. CS has no DC path, so the start-up draws nothing once the reference runs (MS leaks about 1 nA at slow_hot).

MS is the one start-up device, and its gate is the net start. Note that M1 and M2 carry a sizeable current at zero gate voltage, since their operating Vgs is only 0.18 V at typical, so the loop also leaves its zero state by itself at most corners. With MS's gate tied to vss the reference stays dead at slow_cold, for both ramps and in all 20 mismatch samples, but it starts within 0.4 us at typical, slow_hot and fast_cold. A start-up fault is therefore seen at slow_cold only. We did not make the zero state stable to catch it everywhere, because a bleed across M3 strong enough for that takes about 15% of the core current and leaves the reference dependent on the ramp.

## Sizes

| Device | Type | W / L (um) | Fingers | Role |
|---|---|---|---|---|
| M1 | nmos | 200 / 1 | 20 | reference diode |
| M2 | nmos | 800 / 1 | 80 | 4x M1, source on R1 |
| R1 | rsil | 0.5 / 125 | | 1.73 kohm at typical |
| MD | nmos | 200 / 1 | 20 | level shift for ncas |
| MC2 | nmos | 700 / 1 | 70 | cascode of M2 |
| M3, M4 | pmos | 20 / 2 | 2 | self-cascode tops |
| M3B, M4B | pmos | 80 / 0.5 | 8 | self-cascode bottoms |
| MS | nmos | 2 / 0.5 | 1 | start-up |
| MK | nmos | 10 / 1 | 1 | clears start |
| CS | cap_cmim | 10 x 10 | | 150 fF |
| MNA, MNB | nmos | 200 / 1 | 20 | copies of M1 |
| MCNA, MCNB | nmos | 200 / 1 | 20 | their cascodes |
| MCA | pmos | 20 / 0.5 | 2 | sets pda |
| MCB | pmos | 4 / 0.5 | 1 | sets pdb |
| MPA | pmos | 20 / 0.5 | 2 | unit for ib_cg and ib_cas |
| MPB | pmos | 30 / 0.5 | 3 | unit for ib_buf |
| MOCG | pmos | 200 / 0.5 | 20 | ib_cg |
| MOCAS | pmos | 160 / 0.5 | 16 | ib_cas |
| MOBUF | pmos | 600 / 0.5 | 60 | ib_buf |

## Results

All figures are from the schematic, with tb/startup.spice and the replica loads above. Currents are final values, and the ratio is to typical.

| Corner | ib_cg (uA) | ib_cas (uA) | ib_buf (uA) | Reference (uA) | settle_us, 100 ns ramp | settle_us, 10 us ramp |
|---|---|---|---|---|---|---|
| typical | 251.7 (1.000) | 202.4 (1.000) | 501.3 (1.000) | 99.2 | 0.144 | 0 |
| slow_cold | 212.7 (0.845) | 171.3 (0.846) | 432.9 (0.864) | 83.7 | 0.249 | 0.200 |
| slow_hot | 212.3 (0.843) | 171.0 (0.845) | 419.2 (0.836) | 85.2 | 0.196 | 0 |
| fast_cold | 305.7 (1.214) | 245.5 (1.213) | 609.5 (1.216) | 117.8 | 0.110 | 0 |

A settle_us of 0 means the current was already within 2% of its final value when the supply passed 90%. With the 10 us ramp the reference starts when the supply passes 0.45 V (typical) to 0.6 V (slow_cold) and then follows it.

Load voltages at the end of the run:

| Corner | ib_cg (V) | ib_cas (V) | ib_buf (V) |
|---|---|---|---|
| typical | 0.714 | 0.681 | 0.876 |
| slow_cold | 0.761 | 0.738 | 0.903 |
| slow_hot | 0.729 | 0.692 | 0.900 |
| fast_cold | 0.705 | 0.678 | 0.857 |

Output headroom at 1.08 V (Vsd against the model's Vdsat, in V):

| Corner | MOCG | MOCAS | MOBUF |
|---|---|---|---|
| slow_cold | 0.32 / 0.13 | 0.34 / 0.13 | 0.18 / 0.12 |
| slow_hot | 0.35 / 0.17 | 0.39 / 0.17 | 0.18 / 0.16 |

MOBUF is at the edge of saturation at slow_hot. Its current still holds at 0.84 of typical because MPB works at the same Vds. At slow_cold the M2 branch needs 0.83 V (Vsg of M3 and M3B 0.62 V, Vdsat of MC2 and M2 0.09 V each, I R 0.03 V).

Mismatch at slow_cold with the 10 us ramp (20 samples) gave settle_us from 0.13 to 0.24 us and ib_cg from 201 to 221 uA, that is 0.80 to 0.88 of typical. The sigma of ib_cg is about 2.5%, and M1 alone gives 2%, since its offset enters both the core and the copies. With mismatch, ib_cg at slow_cold therefore reaches the 0.8 bound.

R1 with the 0.65 pF on src gives 1.1 ns, and there is no other RC in the bias paths.

## supply_decap

Four 58 x 58 um cap_cmim units (20.2 pF) sit in series with R1 (rsil 10 x 5.9 um, 5.0 ohm) between vdd and vss. Behind the 1 nH, 0.1 ohm bond wire the supply impedance peaks at 12 ohm near 1.17 GHz at typical and at 16.7 ohm at fast_cold.

## Testbench

tb/startup.spice ramps the supply from 0 to vdd over ramp (100 ns unless the sign-off tool sets it) through the bond wire, and runs for ramp + 3 us. settle_us is the time from the supply reaching 90% of vdd to the last sample at which the ib_cg current is outside 2% of its final value. The deck prints settle_us, the three output currents and the reference's own current (ref_ua) only when ib_cg ends above 0.125 mA. Otherwise it prints a note and no figure, so a dead reference fails the startup rows. To run it by hand, include a header with the models, .temp and vdd and the two netlists from a copy of the deck.
