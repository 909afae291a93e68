Design review
=============

The plan was reviewed three times: before any design work (rows 1 to 12),
on the first circuit at transistor level (rows 13 to 18), and once more on
the changes that the second review first proposed (rows 19 to 23). The
reviewers worked by hand and with short simulations, and each finding was
checked against the plan's numbers before the plan was fixed. Every row
below names the bench or run that covers it, and an item that still misses
stands in ``signoff/pending``.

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
     - The coil model has no winding capacitance. 15 fF across L1 alone
       raised NF at slow_hot from 4.24 to 4.93 dB in the first circuit,
       because L1 bridges the pi network of the upper resonance.
     - the design is fragile to a parasitic that every real coil has
     - The sign-off keeps the specification's coil. ind_q10 takes f_sr
       (infinite by default) and rescales its resistors so that Q still
       peaks at 10. The runs at f_sr = 25 GHz are recorded, and the rows
       that they miss are listed in signoff/pending (sensitivity).
     - make sensitivity (doc/sensitivity.md), coil_q bench
   * - 14
     - The benches put no pad or ESD capacitance on rfin. 150 fF there
       raised NF at slow_hot to 4.92 dB in the first circuit.
     - an integrator's pad breaks nf
     - The specification's ports stay as they are. The sensitivity runs
       put 100 fF on rfin, with and without the winding capacitance. The
       input network to recommend between pad and rfin belongs to the
       datasheet, which is not rewritten yet.
     - make sensitivity (doc/sensitivity.md)
   * - 15
     - M3's gate sat at vdd, so M3 left saturation at the trough of the
       -21 dBm tone at fast_cold (least Vds 0.162 V against a Vdsat of
       0.213 V).
     - erodes compression margin
     - M3's gate comes from a replica stack (Mr3, Rst, Mb3) fed by its
       own output of bias_ref, decoupled by Cg3 and clamped at vdd, since
       the stack asks for more than the supply at the slow corners. The
       compression bench reads Vdsat from probe devices of each RF
       device's size and prints the least Vds - Vdsat of M1, M2, M3 and
       the follower over the kept cycles, held to 50 mV by the project's
       rows margin_m1, margin_m2, margin_m3 and margin_sf. The input P1dB
       at 6 GHz is -15.8 to -14.7 dBm over the four corners on the
       extracted core (make p1db), 5.2 dB or more above the specified tone.
     - compression at every corner (margin rows), make p1db
       (doc/p1db.md), crossings
   * - 16
     - The reference holds current, so gm moves with mobility and
       threshold: S21 fell to 11.8 dB and NF rose to 4.24 dB at slow_hot,
       and the supply current reached 28.3 mA at ff, 85 C, 1.32 V.
     - erodes the NF and S21 margins at slow_hot
     - The reference stays. The coils, the damping resistors and the
       stage currents were tuned over the four corners together (three
       recorded attempts in doc/notes/corner_tuning.md), and the F - 1
       budget at slow_hot is in doc/budget.rst. The supply current at
       every corner and crossing is in doc/currents.md.
     - sparam, noise and function at every corner; make currents;
       make crossings
   * - 17
     - The replicas of M1 and of the follower had rsil source resistors
       (+3100 ppm/K), while the coil's DC resistance that they copy is
       flat, so the mirror ratios moved from 18.1 to 23.9.
     - erodes S11 margin and adds current at hot corners
     - Both source resistors are rppd at its shortest length, where a
       third is contact resistance, so they are nearly flat over
       temperature and move about 7% over process. The rows ratio_m1 and
       ratio_sf hold both ratios between 19 and 21 at the four corners.
       Six crossings still miss by up to 8.5% (ratio_m1 18.3 at
       slow_cold_rc_fast, ratio_sf 21.7 at fast_cold_rc_slow), because
       rppd's process spread and the replica's lower Vds are not tracked by
       the coil's flat resistance. They are listed in signoff/pending.
     - currents at every corner (ratio rows), make currents
       (doc/currents.md), make crossings
   * - 18
     - Rb2 (1.9 kohm) loaded x and added noise. The output mirrors move
       ib_cg by 2.3% between 1.08 and 1.2 V, so a 1 ms supply ramp reads
       13.8 us on the start-up figure.
     - erodes S21 and NF at 3.1 GHz; start-up figure at slow ramps
     - Rb2 is 19 kohm. Its bias time constant is about 30 ns, and doubling
       the compression bench's settling moved compression by 0.004 dB at
       typical and 0.006 dB at slow_cold on the extracted core. The 1 ms
       ramp still reads several microseconds at typical and fast_cold
       (doc/crossings.md), which is line regulation of the mirrors and not
       a late start, and is listed in signoff/pending.
     - sparam, noise, compression; make crossings (1 ms ramp)
   * - 19
     - A constant-gm reference with rppd leaves gm at 0.88 and 1.14 times
       typical at slow_hot and fast_cold, because rppd's corner is paired
       with the MOS corner.
     - buys nothing for S21 and NF at slow_hot
     - The weak-inversion reference stays, and the passives are tuned for
       the gm spread (row 16).
     - sparam and noise at every corner
   * - 20
     - A 0.13 um reference pair moves gm by about 15% over the supply
       range unless cascoded, for which 1.08 V has no room.
     - would break the gm budget
     - Dropped with row 19.
     - none needed
   * - 21
     - A fixed offset of 0.15 V below vdd on M3's gate puts mid under
       M2's Vdsat at slow_cold, and with the gate at vdd M2 keeps only
       40 mV at the trough.
     - blocks the 50 mV rule for M2 at slow_cold
     - The clamped stack of row 15 takes an offset only where the supply
       has room. M2 has 9 um fingers for a low Vdsat and M3 eight cells
       for a low Vgs, so mid sits high enough at slow_cold. Wider M3
       rows were tried and cost 1 to 2.5 dB of S21 at slow_hot
       (doc/notes/cascode_headroom.md).
     - compression at every corner (margin_m2)
   * - 22
     - A 100 fF pad cannot be tuned out across the band by a shunt Ls,
       and the S11 mismatch row ran only at typical, not at fast_cold
       where S11 is worst.
     - would block nf and nf_spread with a pad; S11 under mismatch
       unchecked at its worst corner
     - The pad is a sensitivity run, not a sign-off condition. The
       project adds s11_mismatch_fast_cold, and also nf_mismatch_slow_hot
       and compression_mismatch_slow_cold, 10 samples each
       (doc/mismatch.md).
     - make sensitivity; the three own mismatch rows
   * - 23
     - A winding capacitance at 25 GHz self-resonance moves the coil's Q
       peak to 9.5 at 5.2 GHz, and a tempco on Rs moves Q to 11.0 at
       -40 C and 8.6 at 85 C, both away from the specification's Q of 10.
     - the coil would no longer be the specification's
     - The sign-off coil stays as specified. The sensitivity variant
       rescales Rs and Rp so that Q still peaks at 10 (9.99 at 5.22 GHz
       with f_sr = 25 GHz, from the coil_q bench), and has no tempco.
     - make sensitivity (coil_q)

Found while building
--------------------

These three were found in an earlier reading of the first circuit and are
kept here with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 24
     - The idle ripple of the function transient cannot see an internal
       oscillation, because its step grows to about 1 ns while idle and the
       integration damps a 15 GHz ring by a factor of about 2000.
     - would ship an oscillating amplifier
     - A separate ringing bench starts from the operating point, kicks o2
       and runs 12 ns with a small step ceiling and trapezoidal
       integration, which does not damp a ring (a lossless test tank reads
       1 ms). Its row holds the decay time of the slowest ring, from the
       envelope in 2 ns windows, to 10 ns.
     - ringing at every corner (row idle_ringing), its cases in
       tests/decks.test
   * - 25
     - Second-stage noise breaks NF at the top edge: with the pi network
       and a 6 dB divider, the source resistance appears at g2 as 63 ohm,
       and M2 at 4 mA adds about 1.0 to F.
     - blocks nf and nf_spread
     - Cc is ten times M2's Cgs, so the divider costs under 1 dB. M2 runs
       at 7.25 mA in five RF cells, which shares out the kit's fixed gate
       resistance. Its share of F at 3.1, 6 and 10.6 GHz is in the
       datasheet.
     - noise at every corner, contributions in the datasheet
   * - 26
     - The extracted core could lose the gate resistance and its noise,
       which come only from rfmode=1 in the schematic, so NF would improve
       merely because the cell was drawn.
     - would pass nf on a drawn core that misses it
     - The drawn core keeps rfmode=1 and the finger counts on M1, M2 and
       M3, which tests/layout.test reads from the extracted netlists, and
       the straps are counted by hand in doc/layout.md (0.25 and 0.27 ohm
       on M1's source and drain). The extracted core is simulated finger by
       finger, so its gate resistance is lower than the schematic's. The
       noise budget that names each device's share is run on the schematic
       only, because the extracted devices are renumbered.
     - tests/layout.test; noise at every corner on the extracted core;
       make budget (schematic)
