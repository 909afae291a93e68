Design review
=============

The plan was reviewed six times: before any design work (rows 1 to 12),
on the first circuit at transistor level (rows 13 to 18), on the changes
that the second review first proposed (rows 19 to 23), on the extracted
core (rows 27 to 32) and on the plan of the gain step (rows 33 to 38).
Rows 24 to 26 were found while building. The reviewers worked by hand and
with short simulations, and each finding was checked against the plan's
numbers before the plan was fixed. Every row below names the bench or run
that covers it, and an item that still misses stands in
``signoff/pending``.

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

Review of the extracted core
----------------------------

The landed core (every row met at the four corners on the extracted core)
was read once more as at a tape-out review, with short runs on a private
copy. A clean clone was also run through CI on a loaded 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 27
     - Every bench ties vss to an ideal ground. With inductance between
       the IP's vss and the ports' ground, K fell to 0.31 at 50 pH at
       fast_cold (extracted core) and below 0 at 0.1 nH (schematic), and
       S11 neared 0 dB at 0.3 nH. A series resistor on M1's gate
       capacitor (0.001 to 100 ohm) did not help. With the input's ground
       return on the IP's vss, 1 nH from vss to the board left K at 13.
     - the IP can oscillate in a package
     - rfin's ground pads must be tied to the IP's vss on the die, and the
       datasheet and the README say so. The package bench puts 0.3 nH and
       0.1 ohm between vss and the board ground, returns rfin's port on
       vss and the output port on the board ground, and holds K,
       abs(Delta) and S11 in both modes and S21 in high gain. The package
       record gives the largest inductance between vss and the board that
       keeps K above 1 when rfin's source returns on the board: 25 pH,
       set by fast_cold in high gain. On-die damping across vdd
       and vss and a gate capacitor to the input's ground did not raise
       it toward 0.1 nH (design failure note Ground inductance in a
       package), so it stays pending.
     - package bench at every corner in both modes (rows package_k_high
       to package_s21_high); make package (Limba in a package)
   * - 28
     - On a clean clone on a loaded machine CI took 39 minutes and failed.
       The 100 ns ringing run on the extracted core took 961 to 1301 s a
       corner and did not finish at slow_cold within signoff's 30 minutes,
       and its figure sat at the simulator's floor, where it would pass
       any ring with a Q under about 900.
     - CI red on a busy machine; the stability row shows no margin
     - The ringing bench runs 13.2 ns and kicks o2 at 1 ns. Its figure is
       the longest decay time between neighbouring 2 ns windows after the
       kick, held to 10 ns, so every single ring that the old row rejected
       (1% left after 100 ns, a decay time of 19.5 ns or more) still
       fails. It reads 0.318 ns at every corner, the bound that the
       floor sets, and takes 28 to 111 s a corner against 284 to 1066 s
       for the 100 ns run. The compression bench settles 24 cycles and
       keeps 6 (91 s at slow_cold), and the model bench runs its tones
       at a 4 ps ceiling (236 s at slow_cold). CI on a clean clone has
       not been timed again since.
     - ringing at every corner (row idle_ringing); CI time
   * - 29
     - From the on-chip vdd to rfout the gain is +2.1 dB at 3.3 GHz
       (-9.3 dB from the vdd pad), because L2 and Ld return to vdd, which
       at RF is only supply_decap behind its damping resistor and Cvdd.
     - supply noise reaches the output amplified
     - Two MIMs of 4.9 pF across vdd and vss at the cold ends of L2 and
       Ld take the gain from the vdd pad to rfout at 3.2 GHz from -9.5 to
       about -13 dB at typical. They carry no DC, so they cost no
       headroom. The supply record gives the gain from the pad across the
       band at every corner, and the datasheet carries it.
     - make supply (Supply rejection)
   * - 30
     - There is no ESD on rfin. The kit's diodevdd_2kv and diodevss_2kv
       on rfin raised NF at 10.6 GHz at slow_hot from 4.16 to 4.36 dB, and
       4.63 dB with the pad as well.
     - an integrator's pad and ESD break nf
     - The sensitivity record carries the diodes with about 150 fF on the
       pad in all, with and without a series coil between pad and rfin.
       On the extracted core every coil from 0.15 to 0.375 nH pushes S11
       over -8 dB while NF at slow_hot stays near 5 dB, so the datasheet
       recommends no coil for that case and says that only less
       capacitance on rfin brings NF back. NF with the ESD case stays
       pending under sensitivity.
     - make sensitivity (Limba with the chip around it, esd variants)
   * - 31
     - At slow_cold MOG3 has 6 mV of Vds and M3's gate stack gets 4.5 uA,
       so M3's gate sits at vdd. MPB keeps 15 mV over Vdsat, and M2's
       margin is 0.000 V at slow_cold_rc_fast.
     - thin headroom at 1.08 V
     - The crossings stay listed in ``signoff/pending`` as before. The
       low-gain mode has its own margin rows, run on the compression bench
       with lo high and a -12 dBm tone. M1, M3 and the follower keep at
       least 0.58, 0.20 and 0.63 V at every corner, but M2 does not:
       75.6 mV at typical, -21.8 mV at slow_cold, -8.5 mV at slow_hot and
       148 mV at fast_cold (row 38). The mode bench reads 20.46 mA in
       high gain and 20.55 mA in low gain at typical, so the step moves no
       bias.
     - compression and compression_low with their margin rows; mode
       (row idd_change)
   * - 32
     - The kit's rfmode=1 adds about 40 ohm of gate resistance to each
       instance, so the follower's single 20-finger instance has 42 ohm
       where a drawn one would have about 4 ohm, about 0.9 dB of S21 at
       10.6 GHz. The core's gate networks are neither extracted nor
       counted.
     - the schematic follower misstates band-edge gain
     - The layout notes count the gate networks of M1, M2 and M3 by hand
       (4.7, 9.2 and 7.0 ohm drawn) and estimate about 4.3 ohm for a
       follower drawn like M1's row. The follower's drawing is later work.
       The same notes count the metal in series with each gain-step
       shunt at its drawn size.
     - Layout of the core (Gate resistance, Shunt resistance)

Review of the gain-step plan
----------------------------

The first plan of the gain step (switched resistive shunts on d1 and o2
behind PMOS switches, a detector on o2 with two thresholds chosen by lo, a
settle lock-out on every change) was read with the specification and the
whole plan, by hand and with short runs on the schematic. In low gain at
typical with real switches it found K of 44, abs(Delta) of 0.548 and S11
of -13.7 dB, and the compression bench's figure sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 33
     - A PMOS switch of 10% of its shunt at slow_cold (520 um for 50 ohm
       on o2, 90 um for 300 ohm on d1) hangs 295 fF and 51 fF on the RF
       nodes when off. High-gain S21 at typical fell to 11.55 dB at 6 GHz
       and 5.2 dB at 10.6 GHz.
     - blocks s21
     - Each shunt's channel is its resistance: Msd1 5 um on d1, Msx 12 um
       on x and Mso2 70.4 um on o2, switched off by their gates at vdd. L1
       went from 2.83 to 3.2 nH, which gives back part of the top-edge
       gain that Mso2's off capacitance costs. In the sign-off run
       (extracted core) high-gain S21 at 3.1 and 6 GHz stays within
       0.4 dB of the circuit without shunts, but at 10.6 GHz it is 1.1 dB
       lower at typical and 1.1 dB lower at slow_hot (11.14 dB), so the
       plan's 0.5 dB budget is missed at the top edge. S21 stays over the
       specification's 10 dB at every corner.
     - every row of the specification with lo low; x_gain and o2_gain
       with lo low; Layout of the core (extracted wiring on d1, x and o2)
   * - 34
     - The trial's low-gain set gave a step of 8.2 dB at 6 GHz (10.2 and
       11.3 dB at the band edges), under the 10 dB floor, and 5.0 dB with
       real switches.
     - blocks the step rows
     - Mso2 sets the mid-band step, Msd1 the band edges, and Msx the low
       edge and some of the mid band. In the sign-off run (extracted
       core, mode bench) the step at 6 GHz is 14.53, 12.17, 11.27 and
       19.10 dB at typical, slow_cold, slow_hot and fast_cold, with a
       spread across the band of 1.93 to 2.22 dB (sparam_low). The fix did not hold the
       corners: the shunts follow vdd, mobility and threshold, and high
       gain itself spans 11.7 to 18.2 dB, so no size keeps both slow_hot
       and fast_cold inside 10 to 16 dB. A replica-biased gate level did
       not help (design failure note Gain step over the corners). The
       step was held only once step_bias set the shunts' gate level
       (row 39).
     - step_typical and step (mode); step_spread, s11_low, k_low,
       delta_low (sparam_low)
   * - 35
     - With the detector on o2, the low-gain threshold lowered by the step
       less 3 dB is 3 dB higher when referred to rfin, so a steady blocker
       between -24 and -21 dBm toggles the gain every hold time.
     - the loop oscillates
     - The plan moves the detector to rfin, whose level moves less than
       2 dB between modes, with one threshold and a fixed 3 dB
       hysteresis. blk_det and step_ctrl are not built yet, so there is
       no fix in the design yet.
     - detector bench and the logic bench's steady-blocker case, both
       still to be built (pending)
   * - 36
     - o2's gain from rfin peaks 2.5 to 3 dB above its 6 GHz value near
       3.6 GHz, so a detector trimmed to trip at -27 dBm at 6 GHz trips
       on a -30 dBm tone at 3.6 GHz at slow_cold.
     - false steps on in-band signals
     - The plan sets the threshold at -22 dBm at rfin, within -24 to
       -20 dBm at any in-band frequency. Not built yet.
     - detector bench at 3.1, 6 and 10.6 GHz, still to be built
       (pending)
   * - 37
     - The detector's sequences need at least 5 us of tone, about 1.9 h a
       corner on the schematic and 14 to 25 h on the extracted core.
     - the bench cannot run
     - The plan keeps only short transistor cases in CI (each under
       200 ns) and runs the long sequences around the Verilog-A model,
       with the long transistor runs as a make target. Not built yet.
     - detector and logic benches and their make target, still to be
       built (pending)
   * - 38
     - A settle lock-out on every change delays an attack that follows a
       release by about 150 ns against a 100 ns budget. Minor: o2 moved
       59 mV with its shunt on, over the 50 mV budget.
     - late protection
     - In the plan only a change toward high gain waits for the settle
       count, which comes with step_ctrl (not built yet). The DC budget is
       80 mV with every margin row met in low gain. No bench prints the
       shift itself, and the margin rows show that it is not met for M2,
       which keeps -13.0 mV at slow_cold and 2.9 mV at slow_hot. A shunt
       on x large enough to cut M2's drive by 10 dB still left 13 mV at
       slow_cold and broke the step's spread, so margin_m2_low stays
       pending. The mode change settles in 1.33 ns or less at every
       corner.
     - logic bench (attack after release), still to be built;
       margin_m2_low and the other low-gain margin rows; mode (row
       settle)
   * - 39
     - The step at 6 GHz read 14.53, 12.17, 11.27 and 19.10 dB at
       typical, slow_cold, slow_hot and fast_cold (mode, extracted core),
       over the 16 dB ceiling at fast_cold. With the gates at vss each
       shunt's resistance follows vdd - abs(Vtp) and the mobility, a
       factor of 2.14 over the corners (Msd1 401, 505, 572 and 267 ohm).
     - blocks the step row
     - step_bias (doc/step_bias.md) holds a replica finger of Mso2 at the
       drop of an rppd resistor carrying the same current, and the
       drivers pull the shunts' gates to its output sg. The loop rests at
       its floor at the slow corners. In the sign-off run the step reads
       12.94, 12.01, 11.28 and 13.03 dB at typical, slow_cold,
       slow_hot and fast_cold (mode, extracted core), with a spread
       across the band of 1.84 to 2.13 dB (sparam_low). At the crossing fast_hot_high the loop first ran out of range and the step read 16.94 dB, so the fold nodes and the output stage were resized (doc/notes/step_bias_range.md).
     - step and step_typical (mode), step_spread (sparam_low),
       step_mismatch_fast_cold, make crossings (doc/crossings.md)
   * - 40
     - In the product rfout drives the mixer on the die and only the
       input returns through the package. With 0.3 nH between the die's
       vss and the board, K stays at 3.6 or more on the extracted core,
       but S11 rises to -6.73 dB at fast_cold because the ground bond
       sits in series with the common-gate input. The package bench held
       only the test-chip case.
     - an integrator's package breaks s11
     - The package bench's main case is the product (port 2 on the IP's
       vss, port 1 on the board through the pad and the kit's ESD
       diodes, 0.3 nH and 0.1 ohm of ground bond), with K, abs(Delta),
       S11, S21 and NF in both modes. The pad and ESD diodes (about
       150 fF) form a low-pass section with the ground bond and are the
       recommended network. In the sign-off run K is 4.03 or more in high gain and 24.8 or more in low gain, abs(Delta) 0.574 or less, and S11 -9.98 dB or lower in high gain and -10.28 dB or lower in low gain, each worst at fast_cold (package bench, extracted core). The test chip and the ground
       inductance search stay in make package (doc/package.md).
     - package_k_high, package_k_low, package_delta_high,
       package_delta_low, package_s11_high, package_s11_low,
       package_s21_high (package); make package
   * - 41
     - The loop's accuracy is its amplifier's offset over the sense drop.
       A 10/1 um pair has 1.74 mV sigma, and at 3 sigma on a 20 mV drop
       the shunts' resistance moves by 26%.
     - blocks the step row under mismatch
     - The input pair is 72/10 um a side (0.15 mV sigma a device by the
       kit's 3.9 mV um). The replica sits about 30 mV below vdd rather
       than the planned 100 mV, because the reference current that a
       larger drop needs would take the cell over 0.2 mA at fast_cold,
       and the pair's offset (0.21 mV) is then 0.8% of the drop at one
       sigma. Over ten mismatch draws at fast_cold (the pair, the mirrors
       and the replica against the shunts all drawn) the step reads 12.36
       to 13.07 dB in the sign-off run.
     - step_mismatch_fast_cold (mode, samples = 10)
   * - 42
     - An NMOS-input stage with a PMOS mirror load has no room at
       slow_cold: with its inputs at 1.05 V the mirror's drain sits at
       0.48 V, so the loop has no gain and sg goes to a rail.
     - breaks low gain at 1.08 V
     - The first stage is a folded cascode with an NMOS mirror load, and
       the second stage's NMOS MN2 pulls sg to vss in triode at the
       floor. At slow_cold and slow_hot sg rests at 12.1 and 2.2 mV (loop bench),
       and the loop bench (broken at the replica's gate, with the shunts'
       gates as its load) gives a phase margin of 77.0 and 66.0 deg at
       typical and fast_cold, 112 deg at slow_cold and no crossover at slow_hot, with 151 and 188 uA at typical and fast_cold.
     - step at slow_cold and slow_hot (mode); loop_phase_margin and
       step_bias_current (loop)
   * - 43
     - The shunts' gates take 0.153 to 0.168 pC from sg at each change,
       and a slow recovery would pass the settle row, which reads only
       0.1 dB of drift over the last 4 ns.
     - a slow loop passes the settle row
     - sg has a 24 pF MIM reservoir (127 x 127 um). The mode bench prints
       sg at the end of its window against its operating point, and a row
       of our own holds it to 5 mV. In the sign-off run sg is back within
       3.33 mV at typical and 2.44 mV at fast_cold (0.16 and 0.003 mV at
       the slow corners), and the step settles in 1.33 ns or less.
     - sg_recovery and settle (mode)
   * - 44
     - The mode bench took 343 s at slow_cold on the extracted core, over
       5 minutes a corner.
     - CI over its time
     - The benches simulate the extracted core with the parallel fingers
       of each device merged into one instance with m (make merged),
       which moves no figure by more than 0.01 dB (Layout of the core,
       Merged fingers) and runs the mode bench in 8 to 11 s a corner.
       The whole sign-off run of signoff/lna.toml takes under 4 minutes. The
       tone already starts 6 ns before lo's edge. The logic's and the
       detector's benches come with their blocks.
     - run times in the sign-off run and CI; the logic and detector
       benches, still to be built (pending)
