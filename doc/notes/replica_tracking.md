# Replica source resistors

The first circuit gave M1's replica and the follower's an rsil source resistor of 20 times the DC resistance of Ls and Lf. The coil model's DC resistance is flat over temperature and corner, while rsil moves by +3100 ppm/K and by 14% over its corners, so the replicas stopped copying the drop under their stages. The currents bench, run on that circuit (schematic, the four locked corners and the eight crossings), read M1's ratio to its replica from 18.1 to 23.3 and the follower's from 18.1 to 22.6.

## Cause

Two effects add up. The replica's drop moves with rsil, and a 10% error in that drop moves the stage's current by about 3%. The replica also sits at Vds = Vgs, about 0.4 V below M1's and the follower's, so even a flat resistor of exactly 20 times the coil's gives a ratio of 21.5 at typical, 20.4 to 22.2 over the corners, rising with supply and as the reference current falls at wcs.

## Fix

Both resistors are now rppd at its shortest (l = 0.5 um). A third of such a resistor is contact resistance, which the kit gives no process corner and a tempco of -950 ppm/K, so the resistor moves by 7% over process and falls by 3% from -40 to 85 C. Each is 20 times its coil's DC resistance less a share that cancels the Vds offset at typical. At the time of this fix that was Rr1 of 207 ohm for Ls's 13 ohm and Rrep of 154 ohm for Lf's 9 ohm, and M1 ran at 4.80 mA and the follower at 8.14 mA at typical, with ratios of 20.1 and 20.2. The retune on the extracted core (doc/notes/drain_source_coupling.md) rescaled both with their coils: Rr1 is now 407 ohm for Ls's 26 ohm (less 22%) and Rrep 88 ohm for Lf's 5.1 ohm (less 14%), and M1 runs at 3.27 mA and the follower at 8.42 mA at typical, with ratios of 19.96 and 20.77 (`make currents`, schematic, doc/currents.md).

The ratios stay within 19 to 21 at the four locked corners (rows ratio_m1 and ratio_sf, full run on the extracted core). In the current record of the crossings (`make currents`, schematic) M1 leaves that band at three crossings (18.32 at slow_cold_rc_fast, 18.64 at slow_hot_rc_fast, 21.09 at fast_cold_rc_slow) and the follower at three (21.18 at slow_cold_high, 21.23 at typical_rc_slow, 21.70 at fast_cold_rc_slow). These crossings pair the resistor corner against the supply. The remaining spread is mostly the Vds difference, which no choice of kit resistor removes. See the stage-current table for every corner.
