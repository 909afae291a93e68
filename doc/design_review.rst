Design review
=============

The plan was reviewed twice before and during the first circuit. The first
review worked through headroom, ranges, stability, start-up and the budgets by
hand, and the plan was fixed before any design work. The second review added
three cases, each taken up with the first circuit. Every row below names the
bench or run that covers it. A row whose bench does not exist yet says so, and
its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Series damping resistors in the drain load cannot hold Z_L near rds
       and stay under 110 ohm of DC resistance. A series-damped tank needs
       about 320 ohm in M1's DC path, a 1.8 V drop at 5 mA.
     - blocks every row
     - Rd1 is placed across L1 and Rd2 across L2, so only the inductors'
       DC resistance (about 37 ohm for Ls, L1 and L2 as built) carries M1's
       current.
     - function (idle current, gain), sparam (s11), noise
   * - 2
     - The gain budget left out the input term 20 log(2 Rin/(Rin + 50)).
       With a 12 dB stage-1 node gain Rin falls to 24 to 29 ohm and S21 to
       7 to 10 dB.
     - blocks s21, function
     - The input term is in the budget. Z_L stays between 0.6 and 1.4 rds
       and S21 between 12 and 17 dB.
     - sparam (s21 at every corner), node gains in the datasheet
   * - 3
     - V(x)/V(d1) at the upper resonance is about C_d1/C_x, so x falls
       across the band and S21 at 10.6 GHz drops to 7 to 11 dB.
     - blocks s21 at the top edge
     - The pi network L1 between C_d1 and C_x is tuned to peak near the
       top edge, and the cascode's peaking sits there too. Node gains are
       recorded at 3.1, 6 and 10.6 GHz.
     - sparam, node gains in the datasheet
   * - 4
     - Noise was budgeted at 10 GHz only. Where the gain to x is low the
       later stages add up to 1.1 to F, and the spread reaches 1.1 to
       1.8 dB.
     - blocks nf, nf_spread
     - Noise is budgeted at 3.1, 6 and 10.6 GHz, with M2 at 7.25 mA. The
       contributions at the three frequencies are recorded in the datasheet.
     - noise (nf at every corner, nf_spread at typical)
   * - 5
     - M2 enters triode on every peak of the -21 dBm tone at both slow
       corners, because the cascode node stays near 0.25 V.
     - blocks compression
     - M3 is three times M2's width with its gate at vdd, and the
       compression bench prints the least Vds of M2, M3 and the follower.
     - compression at every corner
   * - 6
     - A current-sink follower keeps only 0.03 V beyond Vdsat at slow_cold.
     - blocks compression
     - The follower's sink is the choke Lf, and its current is set by a
       replica with a matching source resistor.
     - compression at slow_cold (vds_sf_min)
   * - 7
     - rsil drops are largest at slow_hot (1.35 times typical), where the
       old load chain left o2 at 0.57 V.
     - blocks compression at slow_hot
     - The stage-1 load carries no rsil, and Rd3 is rppd, whose drop moves
       little with temperature.
     - compression at slow_hot
   * - 8
     - A strong-inversion beta multiplier with rppd halves every current at
       -40 C.
     - blocks compression and s21 at slow_cold
     - The reference pair runs in weak inversion with an rsil resistor, so
       I ~ T/R stays within 0.8 to 1.25 times typical.
     - function, startup, crossings run (not built yet)
   * - 9
     - M1's mirror does not see the choke's drop under M1's source, and a
       0.1 mA replica sets M1 to 2 mA.
     - costs most of the NF margin
     - One-finger replicas at 20 to 1, each with a source resistor of 20
       times the DC resistance under its RF device.
     - function (idle current), s11_mismatch, noise
   * - 10
     - The S-parameter bench terminated each port twice, which reads a
       perfect match as S11 of -9.5 dB and hides a K below 1.
     - blocks s11 and s21 through the bench
     - The port sources are the only terminations in tb/sparam.spice.
     - known-answer cases of the sparam deck in tests/benches.test
   * - 11
     - A fixed 2 ps step in the function transient takes about 25 minutes
       a corner.
     - breaks the CI time
     - The function deck lets the step grow to 1 ns while idle, and a
       supply breakpoint at the tone's start brings it back down.
     - CI time (about 2 s a corner for the function bench)
   * - 12
     - K > 1 at the ports says nothing of an oscillation inside the
       amplifier (the follower shows a negative resistance at its gate).
     - would hide an oscillation
     - The function deck prints no figure when rfout ripples by more than
       1 mV at idle. Row 13 adds the check that can actually see it.
     - function, ringing
   * - 13
     - The idle ripple of the function transient cannot see an internal
       oscillation, because its step grows to about 1 ns while idle and the
       integration damps a 15 GHz ring by a factor of about 2000.
     - would ship an oscillating amplifier
     - A separate ringing bench starts from the operating point, kicks o2
       with 4 fC and runs 100 ns with a 2 ps step ceiling and trapezoidal
       integration, which does not damp a ring (a lossless test tank reads
       1.00). Its row holds the ripple over the last 10 ns to 1% of the
       first 10 ns.
     - ringing at every corner (row idle_ringing), its cases in
       tests/decks.test
   * - 14
     - Second-stage noise breaks NF at the top edge: with the pi network
       and a 6 dB divider, the source resistance appears at g2 as 63 ohm,
       and M2 at 4 mA adds about 1.0 to F.
     - blocks nf and nf_spread
     - Cc is ten times M2's Cgs, so the divider costs under 1 dB. M2 runs
       at 7.25 mA in five RF cells, which shares out the kit's fixed gate
       resistance. Its share of F at 3.1, 6 and 10.6 GHz is in the
       datasheet.
     - noise at every corner, contributions in the datasheet
   * - 15
     - The extracted core could lose the gate resistance and its noise,
       which come only from rfmode=1 in the schematic, so NF would improve
       merely because the cell was drawn.
     - would pass nf on a drawn core that misses it
     - Not built yet: the drawn core must keep rfmode=1 on M1, M2 and M3
       and the straps' resistance, and its noise run must show the gate
       resistance among the contributions.
     - pending until the core is drawn
