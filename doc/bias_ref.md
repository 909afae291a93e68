# bias_ref

## Reference core

bias_ref is a self-biased beta multiplier. M1 and M2 (four times M1) run in weak inversion at about 25 uA, so the drop across R1 is n Vt ln 4 and the current is n Vt ln 4 / R1. R1 is rsil, whose +3100 ppm/K follows the slope of Vt, so the current stays nearly flat from -40 to 85 C. Most of what is left over the corners is the rsil corner itself (wcs is 1.14 times typical, bcs 0.86 times).

The lv NMOS turned out to be very sensitive to its drain voltage in weak inversion. In an exploratory run with an ideal mirror and L = 1 um (a scratch deck that the project does not keep), moving M2's drain from 0.25 V to 0.6 V raised the reference current by 26%. The core therefore keeps M1 and M2 at equal Vds. MD, a copy of M1 stacked on it, lifts ncas one weak-inversion Vgs above ng, and MC2 (3.5 times MD) cascodes M2 so that nd2 sits near ng + I R. The PMOS mirror is a self-cascode (M3 over M3B, M4 over M4B), which holds both top devices at the same Vds whatever the supply does. An earlier cut without these measures (L = 0.5 um, plain mirror) moved from 0.74 to 1.31 times typical over the corners in the same kind of run (doc/notes/reference_drain_voltage.md).

## Output mirrors

The outputs hang off two PMOS branches. Each is fed by an NMOS copy of M1 (MNA, MNB) with its own cascode (MCNA, MCNB), so the copy sees M1's Vds. MPA is the unit of MOCG (6.5x), MOCAS (16x) and MOG3 (2x), and MPB the unit of MOBUF (16x). MOG3 feeds the gate stack of the cascode, and it is meant to leave saturation when that stack reaches vdd.

The buffer replica sits near 0.9 V at both slow corners, which leaves MOBUF less than 0.2 V at 1.08 V. No PMOS of reasonable size is saturated there with margin, so we make the unit work at the output's low Vds instead. MCA and MCB are cascodes with their gates on ng that pin the units' drains (pda, pdb) near the replica voltages, so the unit copies the output's operating point even where the output is close to triode. At typical and fast_cold both sides are saturated and only channel-length modulation is left.

| Port | Typical | Load (the stage's replica) |
|---|---|---|
| ib_cg | 0.164 mA | diode-connected sg13_lv_nmos 5/0.13 um, 407 ohm rppd under its source (cg_stage) |
| ib_cas | 0.407 mA | diode-connected sg13_lv_nmos 9/0.13 um, source at vss (cas_stage) |
| ib_buf | 0.406 mA | diode-connected sg13_lv_nmos 4/0.13 um, 88 ohm rppd under its source (sf_buffer) |
| ib_g3 | 35 uA, less where the stack clamps | M3's gate stack (cas_stage) |
| vdd, vss | | supply |

The currents are from the startup bench at typical with the 100 ns ramp, bias_ref on the schematic, in the full `signoff run signoff/lna.toml`. MOG3 is drawn for 50 uA (2x MPA) and gives 35 uA at typical, because the stack asks for more than vdd allows and MOG3 leaves saturation. At the same ramp it gives 4.5 uA at slow_cold, 15.6 uA at slow_hot and 52.8 uA at fast_cold.

The startup testbench loads the outputs with the three stages themselves, so the replicas it sees are the drawn ones.

## Schematic

![bias_ref schematic](schematics/bias_ref.svg)

The picture is written by `make schematics` from design/bias_ref.sch. The core sits on the left with its two columns facing each other, then the start-up, the two mirror references and the output mirrors. Gates that cross the sheet (ng, ncas, pg, pga, pgb) are joined by labels.

## Start-up

CS couples the net start up with the supply ramp, and MS pulls pg down until the loop runs. MK, a small copy of M1, then empties start. CS has no DC path, so the start-up draws nothing once the reference runs (MS leaks about 1 nA at slow_hot).

MS is the one start-up device, and its gate is the net start. Note that M1 and M2 carry a sizeable current at zero gate voltage, since their operating Vgs is only 0.18 V at typical, so the loop also leaves its zero state by itself at most corners. In exploratory runs with MS's gate tied to vss (scratch decks, before the stages loaded the outputs), the reference stayed dead at slow_cold, for both ramps and in all 20 mismatch samples, but started within 0.4 us at typical, slow_hot and fast_cold. A start-up fault is therefore seen at slow_cold only. The planted fault fault_startup_dead repeats this with the stages as loads: the reference stays dead at slow_cold for both ramps and starts within 0.41 us at the other three corners (doc/faults.md). We did not make the zero state stable to catch it everywhere, because a bleed across M3 strong enough for that takes about 15% of the core current and leaves the reference dependent on the ramp.

## Sizes

| Device | Type | W / L (um) | Fingers | Role |
|---|---|---|---|---|
| M1 | nmos | 200 / 1 | 20 | reference diode |
| M2 | nmos | 800 / 1 | 80 | 4x M1, source on R1 |
| R1 | rsil | 0.5 / 125 | | 1.73 kohm at typical, its +3100 ppm/K follows Vt |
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
| MOCG | pmos | 130 / 0.5 | 13 | ib_cg, 6.5x MPA |
| MOCAS | pmos | 320 / 0.5 | 32 | ib_cas, 16x MPA |
| MOG3 | pmos | 40 / 0.5 | 4 | ib_g3, 2x MPA |
| MOBUF | pmos | 480 / 0.5 | 48 | ib_buf, 16x MPB |

## Results

The startup bench runs at every corner with both supply ramps, and with 20 mismatch samples at slow_cold, in `signoff run`. Its figures (settle_us and the three output currents) are in doc/corners.md, from the schematic.

The buffer output is the tight one for headroom. Its replica sits near 0.9 V, which leaves MOBUF less than 0.2 V at 1.08 V, so MOBUF is close to the edge of saturation at slow_hot. Its current still holds because MCB pins MPB's drain near the same voltage, so the unit works at the output's own Vds. At slow_cold the M2 branch of the core needs about 0.83 V (Vsg of M3 and M3B, the Vdsat of MC2 and M2, and the drop across R1).

R1 with the capacitance on src gives about 1 ns, and there is no other RC in the bias paths.

The supply decoupling is described in doc/supply_decap.md.

## Testbench

tb/startup.spice ramps the supply from 0 to vdd over ramp (100 ns unless the sign-off tool sets it) through the bond wire, and runs for ramp + 3 us. The three stages load the outputs, with their RF nets tied to the rails, so the replicas are the drawn ones and the stages' current flows through the bond wire during the ramp. settle_us is the time from the supply reaching 90% of vdd to the last sample at which the ib_cg current is outside 2% of its final value. The deck prints settle_us, the three output currents and the supply current only when ib_cg ends above 0.125 mA. Otherwise it prints a note and no figure, so a dead reference fails the startup rows.
