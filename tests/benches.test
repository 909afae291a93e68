# Known-answer tests of the sparam, noise and compression testbenches

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# S-parameters
#
# Every case is seen through the bench's 100 fF across port 2. With the
# case's ABCD matrix cascaded with that shunt, and Z0 = 50 ohm:
#   den = A + B/Z0 + C Z0 + D, S21 = 2/den, S11 = (A + B/Z0 - C Z0 - D)/den
#   Delta = S11 S22 - S12 S21, K = (1 - |S11|^2 - |S22|^2 + |Delta|^2)/(2 |S12 S21|)
# A lossless element across a port leaves K as it is, so a purely resistive
# case keeps its resistive K at every frequency. The wide sweep ends at
# 30.2 GHz (the first point of 100 a decade from 0.1 GHz at or above 30 GHz).

test sparam-attenuator {matched 6.02 dB pi, 12 mA from the supply} -body {
    # S11 = S22 = 0 and S21 = S12 = 1/2 without the 100 fF, so
    # |Delta| = 1/4 and K = (1 + 1/16)/(2/4) = 2.125
    bench::compare [bench::run sparam attenuator] {
        k_min        2.125    0.01
        delta_max    0.25     0.01
        s21_min_db  -6.1394   0.05
        s11_max_db -27.7314   0.05
        s21_3g1_db  -6.0309   0.05
        s21_6g_db   -6.0590   0.05
        s21_10g6_db -6.1394   0.05
        s11_3g1_db -38.3019   0.05
        s11_6g_db  -32.5942   0.05
        s11_10g6_db -27.7314  0.05
    }
} -result {}

test sparam-tee {resistive tee with unequal arms, 20, 100 and 40 ohm} -body {
    # Normalized z11 = 2.4, z22 = 2.8, z12 = 2, so S11 = 0.14798,
    # S22 = 0.23767, S21 = 0.44843, |Delta| = 0.16592 (highest at 0.1 GHz,
    # where the 100 fF does not count) and K = 2.36
    bench::compare [bench::run sparam tee -idd_min 0] {
        k_min        2.36     0.01
        delta_max    0.1659   0.01
        s21_min_db  -7.1467   0.05
        s11_max_db -16.6114   0.05
        s21_3g1_db  -6.9818   0.05
        s21_6g_db   -7.0248   0.05
        s21_10g6_db -7.1467   0.05
        s11_3g1_db -16.6114   0.05
        s11_6g_db  -16.6539   0.05
        s11_10g6_db -16.7747  0.05
    }
} -result {}

test sparam-lowpass {low-pass, worst S21 and S11 at 10.6 GHz, K and Delta at 0.1 GHz} -body {
    # 20 ohm, 0.5 pF to ground, 10 ohm. At 0.1 GHz the network is nearly
    # R = 30 ohm in series, where K = 1 and |Delta| = (2 Z0 - R)/(2 Z0 + R) = 0.5385
    bench::compare [bench::run sparam lowpass -idd_min 0] {
        k_min        1.0000   0.01
        delta_max    0.5384   0.01
        s21_min_db  -6.3008   0.05
        s11_max_db  -8.8606   0.05
        s21_3g1_db  -2.8101   0.05
        s21_6g_db   -4.0040   0.05
        s21_10g6_db -6.3008   0.05
        s11_3g1_db -11.6822   0.05
        s11_6g_db  -10.2268   0.05
        s11_10g6_db -8.8606   0.05
    }
} -result {}

test sparam-highpass {high-pass, worst S21 and S11 at 3.1 GHz, K and Delta at 30.2 GHz} -body {
    # 200 ohm to ground, 0.5 pF in series, 300 ohm to ground. K falls towards
    # 1 and |Delta| rises as the capacitor shorts the two shunt resistors.
    bench::compare [bench::run sparam highpass -idd_min 0] {
        k_min        1.0037   0.01
        delta_max    0.6987   0.01
        s21_min_db  -5.8845   0.05
        s11_max_db  -6.2709   0.05
        s21_3g1_db  -5.8845   0.05
        s21_6g_db   -3.5013   0.05
        s21_10g6_db -2.6751   0.05
        s11_3g1_db  -6.2709   0.05
        s11_6g_db   -8.3209   0.05
        s11_10g6_db -9.6207   0.05
    }
} -result {}

test sparam-rfin-bias {rfin keeps its own DC under the port source} -body {
    # 1 mA into i = 0.4 v|v| sets rfin to 50 mV and 40 mS, so S11 = -1/3.
    # A port forcing 0 V through 50 ohm would pull rfin to 31 mV (S11 -19.5 dB).
    # S21 is (2/3)/|2 + j 50 w 100f| through the unity buffer and 50 ohm.
    bench::compare [bench::run sparam self_biased_input -idd_min 0] {
        s11_max_db  -9.5424   0.05
        s11_3g1_db  -9.5424   0.05
        s11_6g_db   -9.5424   0.05
        s11_10g6_db -9.5424   0.05
        s21_3g1_db  -9.5527   0.05
        s21_6g_db   -9.5810   0.05
        s21_10g6_db -9.6614   0.05
    }
} -result {}

test sparam-idle {no supply current, no figure} -body {
    set figures [bench::run sparam tee]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test sparam-starved {6 mA against the 10 mA threshold, no figure} -body {
    set figures [bench::run sparam starved]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

# Noise figure
#
# Source and load resistors are noiseless and the case runs at 27 C
# (T = 300.15 K), against T0 = 290 K. A matched attenuator of loss L gives
# F = 1 + (L - 1) T/T0. A noise current injected at rfin through an
# impedance Z stands for a source EMF of i Rs, so a resistor Rn in series
# with Z from rfin to ground gives F = 1 + (T/T0) Rs Rn/|Rn + Z|^2.

test noise-attenuator {matched attenuator, L = 4, flat NF} -body {
    # F = 1 + 3 T/T0 = 4.1050 (6.1331 dB)
    bench::compare [bench::run noise attenuator] {
        nf_max_db    6.1331  0.02
        nf_spread_db 0       0.01
        nf_3g1_db    6.1331  0.02
        nf_6g_db     6.1331  0.02
        nf_10g6_db   6.1331  0.02
    }
} -result {}

test noise-rising {50 ohm through 0.5 pF at rfin, NF highest at 10.6 GHz} -body {
    bench::compare [bench::run noise noise_rising -idd_min 0] {
        nf_max_db    2.4567  0.02
        nf_spread_db 1.6708  0.02
        nf_3g1_db    0.7859  0.02
        nf_6g_db     1.7228  0.02
        nf_10g6_db   2.4567  0.02
    }
} -result {}

test noise-falling {50 ohm through 2.5 nH at rfin, NF highest at 3.1 GHz} -body {
    bench::compare [bench::run noise noise_falling -idd_min 0] {
        nf_max_db    1.8503  0.02
        nf_spread_db 1.4936  0.02
        nf_3g1_db    1.8503  0.02
        nf_6g_db     0.8896  0.02
        nf_10g6_db   0.3567  0.02
    }
} -result {}

test noise-idle {no supply current, no figure} -body {
    set figures [bench::run noise noise_rising]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

# Compression
#
# The cases take x = v(rfin) across 50 ohm, so x has half the EMF,
# A = 28.184 mV peak at -21 dBm. Their output y drives 50 ohm into the
# bench's 50 ohm and 100 fF, so the gain is a1/|2 + j 50 w 100f| = 13.9410 dB
# for a1 = 10. For y = a1 x - a3 x^3 the fundamental is a1 A - (3/4) a3 A^3.

test compression-linear {linear gain of 10, inner nets at known levels} -body {
    # mid = 0.4 + 5x, o2 = 0.9 - 4x, fs = 0.25 + 2x, d1 = 0.9 V, and 12 mA
    # through the bond wire's 0.1 ohm leaves vdd_chip at 1.19880 V
    bench::compare [bench::run compression linear_gain] {
        compression_db 0        0.02
        gain_ac_db     13.9410  0.02
        gain_tran_db   13.9410  0.02
        vds_m1_min     0.87182  0.001
        vds_m2_min     0.25908  0.001
        vds_m3_min     0.24635  0.001
        vds_sf_min     0.89243  0.001
    }
} -result {}

# Vdsat margins
#
# In known_bias every probed terminal sits at a fixed level, so each margin
# is Vds less the kit's vdss from a plain op of the same instance (tt, 27 C):
#   M1  Vgs 0.75, Vds 0.9, source at -28.18 mV (trough of rfin): vdss 0.27867
#   M2  Vgs 0.7, Vds 0.45 (36 um in four fingers): vdss 0.25545
#   M3  Vgs 0.65, Vds 0.55, source at 0.45 V: vdss 0.19384
#   follower  Vgs 0.7, Vds 0.9988, source at 0.2 V: vdss 0.23525
# The four margins differ by more than 0.1 V, so a probe wired to the wrong
# device fails.

test compression-margins {margins of devices at known terminal voltages} -body {
    bench::compare [bench::run compression known_bias] {
        vds_m1_min  0.9      0.001
        vds_m2_min  0.45     0.001
        vds_m3_min  0.55     0.001
        vds_sf_min  0.99880  0.001
        margin_m1   0.62133  0.002
        margin_m2   0.19455  0.002
        margin_m3   0.35616  0.002
        margin_sf   0.76355  0.002
    }
} -result {}

test compression-margins-swing {the least margin is taken at the trough} -body {
    # mid swings 5x, so M2's margin falls by at least 5 A = 0.141 V below
    # its value at rest (0.4 V less vdss near 0.25 V)
    set figures [bench::run compression linear_gain]
    expr {[dict get $figures margin_m2] < 0.4 - 0.245 - 0.1}
} -result 1

test compression-margins-missing {no follower gate net, so no figure} -body {
    set failed [catch {bench::run compression no_follower_gate}]
    list $failed [regexp {margin_\w+ =} $bench::log]
} -result {1 0}

# biased_input is known_bias with rfin on 70 mV behind 50 ohm. transient_op is the same
# case with every DC method turned off, so ngspice takes its operating point from a 10 us
# transient from rest, and the 1 uF block, charging from 70 mV through the 50 ohm of the
# case and the 50 ohm of the source, still carries 0.7 mA e^-0.1 = 0.6334 mA.

test compression-true-op {rfin on its own bias gives figures from a DC operating point} -body {
    bench::compare [bench::run compression biased_input] {
        compression_db 0        0.02
        gain_ac_db     13.9410  0.02
        vds_m1_min     0.9      0.001
    }
} -result {}

test compression-transient-op {an operating point from a transient gives no figure} -body {
    set figures [bench::run compression transient_op]
    set found [regexp {note: (\S+) A through rfin's block} $bench::log -> current]
    list [dict size $figures] $found [expr {$found && abs($current - 0.6334e-3) < 0.01e-3}]
} -result {0 1 1}

test compression-cubic {y = 10 x - 1000 x^3} -body {
    # 1 - (3/4)(1000/10) A^2 = 0.94043, so the gain drops by 0.5335 dB
    bench::compare [bench::run compression cubic_gain] {
        compression_db 0.5335   0.05
        gain_ac_db     13.9410  0.02
        gain_tran_db   13.4075  0.05
    }
} -result {}

# The Vdsat probes must stay the size of the devices that they stand for
test compression-probe-sizes {each probe has its device's instance size} -body {
    set netlists {}
    foreach cell {cg_stage cas_stage sf_buffer} {
        set channel [open [file join $bench::root build netlist $cell.spice]]
        append netlists [read $channel]
        close $channel
    }
    set channel [open [file join $bench::root tb compression.spice]]
    set deck [read $channel]
    close $channel
    set mismatches {}
    foreach {probe device} {m1 XM1 m2 XM2 m3 XM3 sf XMsf} {
        if {![regexp -line "^xprobe_$probe \\S+ \\S+ \\S+ \\S+ sg13_lv_nmos (w=\\S+ l=\\S+ ng=\\S+)" $deck -> probe_size]
                || ![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ sg13_lv_nmos (w=\\S+ l=\\S+ ng=\\S+)" $netlists -> device_size]} {
            lappend mismatches "$probe not found"
        } elseif {$probe_size ne $device_size} {
            lappend mismatches "$probe: $probe_size against $device_size"
        }
    }
    set mismatches
} -result {}

# Input 1 dB compression point

test p1db-cubic {y = 10 x - 1000 x^3 behind 50 ohm} -body {
    # The fundamental falls as 1 - 75 A^2 with A = EMF/2 at rfin, which is
    # 0.861 dB at -19 dBm and 1.099 dB at -18 dBm. The straight line between
    # them crosses 1 dB at -18.417 dBm (the exact point is -18.386 dBm).
    bench::compare [bench::run p1db cubic_gain] {
        p1db_dbm   -18.417  0.03
        gain_ac_db  13.941  0.02
    }
} -result {}

test p1db-linear {no compression up to 0 dBm, so no figure} -body {
    set figures [bench::run p1db linear_gain]
    list [dict exists $figures p1db_dbm] [string match "*no level from*" $bench::log]
} -result {0 1}

test p1db-idle {no supply current, so no figure} -body {
    set figures [bench::run p1db tee]
    list [dict exists $figures p1db_dbm] [string match "*bias is off*" $bench::log]
} -result {0 1}

# Missing and garbled input

test error-missing-dut {DUT file missing} -body {
    bench::run sparam no_such_case -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on sparam*}

test error-wrong-ports {subcircuit with two ports} -body {
    bench::run noise wrong_ports -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on noise*}

test error-missing-nets {compression on a DUT without the inner nets} -body {
    # The probes' E sources leave the missing nets floating, so the operating
    # point fails and ngspice stops.
    bench::run compression attenuator
} -returnCodes error -match glob -result {ngspice * on compression*}

test error-garbled-figure {figure printed without a number} -body {
    bench::parse "s21_min_db = 12.1\nk_min = \n"
} -returnCodes error -match glob -result {garbled figure: k_min*}

test error-repeated-figure {figure printed twice} -body {
    bench::parse "nf_max_db = 3.1\nnf_max_db = 3.2\n"
} -returnCodes error -result {figure nf_max_db printed twice}

cleanupTests
