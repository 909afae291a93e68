# Tuning the passives for the gm spread

The reference holds the stage currents, not their gm, so M1's gm runs from 0.85 times typical at slow_hot to 1.20 times at fast_cold (`make currents`, schematic, doc/currents.md). Before the core was drawn we aimed the schematic at NF of 4.0 dB or less, S21 of 12 dB or more, S11 of -9.5 dB or less and an NF rise from 6 to 10.6 GHz of 0.3 dB or less, at every corner, to leave room for the layout. Three attempts fell short of that aim. The specification's own rows are met on the schematic at every corner by the last one.

Each attempt was a coordinate search in a scratch script (not kept in the project), which changed one value at a time by a few percent and ran sparam, noise and, from the second attempt on, compression at the four corners through `signoff sim` on the schematic. Figures below are the worst over the four corners, from those runs.

| Attempt | What was free | NF | S21 | S11 | NF rise | Outcome |
|---|---|---|---|---|---|---|
| start | first circuit, rppd replicas | 4.31 (slow_hot) | 11.60 (slow_hot) | -8.78 (fast_cold) | 0.56 (slow_hot) | |
| 1 | the five coils, Rd1, Rd2, Rd3, Rb2, Cc | 4.10 | 11.87 | -7.85 | 0.30 | S11 at fast_cold traded for NF, under the specification's -8 dB |
| 2 | as 1, with M1's and M2's currents and S11 held at -8.5 dB | 4.35 | 11.21 | -9.28 | 0.37 | M1's current lowered to hold S11, which costs NF |
| 3 | frozen core (M2 at 9 um fingers, M3 in eight cells, the clamped gate stack), the coils, Rd1, Rd2 and both currents | 4.41 | 11.95 | -9.36 | 0.38 | kept |

The trade is the same in all three. At fast_cold M1's gm is 1.2 times typical and Rin falls to about 30 ohm in mid-band, where the load dips between its two resonances. At slow_hot gm is 0.85 times typical and M1's channel noise and the later stages grow. Any current or coil value that helps one corner costs the other, so we kept the design where the specification's rows have margin at both ends.

The F - 1 budget at slow_hot is in doc/budget.rst. When attempt 3 was kept, at 10.6 GHz M1's channel took 0.68, its body and gate current 0.21, M2 0.22, the follower and Lf 0.15 and M3 0.11, against 1.52 for 4.0 dB, and the gain to x fell to 9.5 dB there. After the retune on the extracted core the budget bench at slow_hot on the schematic (`make budget`) gives 0.78, 0.25, 0.32, 0.22 and 0.15 of an F - 1 of 2.09 (NF 4.89 dB), with 7.9 dB of gain to x. The extracted core reads better (4.34 dB worst in band at slow_hot, full run on the extracted core), as the drain-to-source coupling that only it has would lead us to expect (doc/notes/drain_source_coupling.md).
