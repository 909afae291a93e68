# Known-answer tests of the gain-step testbenches, sparam_low and mode

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# sparam_low
#
# The step cases switch between two matched pi attenuators, 6.02 dB
# (S21 = 1/2) at lo = 0 and 13.98 dB (S21 = 1/5) at lo = 1.2 V. The bench's
# 100 fF sits behind a matched output in both modes, so it drops out of the
# step, which is 20 log(5/2) = 7.9588 dB at every frequency. In low gain
# S11 = S22 = 0 at the case, |Delta| = |S12 S21| = 1/25 and
# K = (1 + 1/625)/(2/25) = 12.52, and the 100 fF leaves both as they are.
# The high-gain pi alone would give K = 2.125 and |Delta| = 0.25.

test step-flat {a flat 7.96 dB step, K and Delta in low gain} -body {
    bench::compare [bench::run sparam_low step_flat] {
        k_min          12.52     0.05
        delta_max       0.04     0.002
        s11_max_db    -43.6489   0.05
        s21_min_db    -14.0982   0.01
        step_6g_db      7.9588   0.01
        step_spread_db  0        0.01
        step_3g1_db     7.9588   0.01
        step_10g6_db    7.9588   0.01
        s21_3g1_db    -13.9897   0.01
        s21_6g_db     -14.0178   0.01
        s21_10g6_db   -14.0982   0.01
    }
} -result {}

# The spread is the largest departure from the 6 GHz step on either side. Each
# case has its largest departure on one side and a smaller one of the other
# sign on the other side, so a spread read from the wrong end or without abs
# is caught. Values come from the ABCD matrices of the case and the 100 fF.

test step-worst-low {1.5 nH across rfout in low gain, largest departure at 3.1 GHz} -body {
    # departures +1.7101 dB at 3.1 GHz and -0.5461 dB at 10.6 GHz
    bench::compare [bench::run sparam_low step_worst_low] {
        k_min          12.52     0.05
        delta_max       0.04     0.002
        s11_max_db    -31.9997   0.05
        s21_min_db    -16.1574   0.01
        step_6g_db      8.4164   0.01
        step_spread_db  1.7101   0.01
        step_3g1_db    10.1265   0.01
        step_10g6_db    7.8704   0.01
        s21_3g1_db    -16.1574   0.01
        s21_6g_db     -14.4755   0.01
        s21_10g6_db   -14.0097   0.01
    }
} -result {}

test step-worst-high {0.5 pF across rfout in high gain, largest departure at 10.6 GHz} -body {
    # departures +0.8211 dB at 3.1 GHz and -1.7207 dB at 10.6 GHz; the low-gain
    # figures are those of step_flat
    bench::compare [bench::run sparam_low step_worst_high] {
        k_min          12.52     0.05
        delta_max       0.04     0.002
        s11_max_db    -43.6489   0.05
        s21_min_db    -14.0982   0.01
        step_6g_db      6.7922   0.01
        step_spread_db  1.7207   0.01
        step_3g1_db     7.6133   0.01
        step_10g6_db    5.0715   0.01
        s21_3g1_db    -13.9897   0.01
        s21_6g_db     -14.0178   0.01
        s21_10g6_db   -14.0982   0.01
    }
} -result {}

test step-none {lo has no effect on the 6.02 dB attenuator, so the step is 0} -body {
    bench::compare [bench::run sparam_low attenuator] {
        k_min           2.125    0.01
        delta_max       0.25     0.002
        s21_min_db     -6.1394   0.01
        step_6g_db      0        0.01
        step_spread_db  0        0.01
        step_3g1_db     0        0.01
        step_10g6_db    0        0.01
    }
} -result {}

test step-idle {no supply current, so no figure} -body {
    set figures [bench::run sparam_low tee]
    list [dict size $figures] [regexp {supply current \S+ A or lo at 1.2 V is off} $bench::log]
} -result {0 1}

test step-off-low {supply current in high gain only, so no figure} -body {
    set figures [bench::run sparam_low step_off_low]
    list [dict size $figures] [regexp {is off, no figure} $bench::log]
} -result {0 1}

test step-off-high {supply current in low gain only, so no figure} -body {
    set figures [bench::run sparam_low step_off_high]
    list [dict size $figures] [regexp {is off, no figure} $bench::log]
} -result {0 1}

test step-lo-loaded {1 kohm from lo to vss holds lo at 0.6 V, so no figure} -body {
    set figures [bench::run sparam_low step_lo_loaded]
    list [dict size $figures] [regexp {lo at 0.6 V is off} $bench::log]
} -result {0 1}

test step-wrong-ports {a subcircuit without lo fails} -body {
    bench::run sparam_low wrong_ports -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on sparam_low*}

test step-missing-dut {a deck whose DUT file is missing fails} -body {
    bench::run sparam_low no_such_case
} -returnCodes error -match glob -result {ngspice failed on sparam_low*}

# biased_input holds rfin on 70 mV behind 50 ohm and does not follow lo, so the step is
# zero. transient_op is the same case with every DC method turned off: each op comes from
# ngspice's 10 us transient from rest, and the bench's 1 uF block, charging from 70 mV
# through 100 ohm, still carries 0.7 mA e^-0.1 = 0.6334 mA at its end.

test step-true-op {rfin on its own bias gives figures from a DC operating point} -body {
    bench::compare [bench::run sparam_low biased_input] {
        step_6g_db      0        0.001
        step_spread_db  0        0.001
        s21_6g_db      13.941    0.02
    }
} -result {}

test step-transient-op {an operating point from a transient gives no figure} -body {
    set figures [bench::run sparam_low transient_op]
    set found [regexp {note: (\S+) A and (\S+) A through rfin's block} $bench::log -> high low]
    list [dict size $figures] $found \
        [expr {$found && abs($high - 0.6334e-3) < 0.01e-3 && abs($low - 0.6334e-3) < 0.01e-3}]
} -result {0 1 1}

# mode
#
# The cases scale a gain behind 50 ohm with lo through an RC of time constant
# tau, so after the edge the gain moves as a(t) = Gf + (Gi - Gf) exp(-(t - td)/tau).
# td = 50 ps is the lag of the RC behind the 100 ps ramp (td = tau ln((tau/T)
# (exp(T/tau) - 1)) for a ramp of T, within 1 ps of T/2 here). The level is
# 0.5 dB from Gf while |Gi/Gf - 1| exp(-(t - td)/tau) exceeds 10^(1/40) - 1
# above Gf or 1 - 10^(-1/40) below it. The bench's windows are 2 cycles
# (1/3 ns) long and start at the edge, and one whose centre lies before that
# crossing reads more than 0.5 dB off, so settle_ns is the end of the last
# window centred before the crossing.

test mode-falling {gain 10 to 3 through 1 ns, supply 12 to 7 mA} -body {
    # crossing at 0.050 + ln((7/3)/0.059254) = 3.723 ns, the last window
    # centred before it ends at 11/3 ns
    bench::compare [bench::run mode mode_falling] {
        step_db        10.4576  0.02
        settle_ns       3.6667  0.1
        idd_change_ma   5       0.01
        idd_high_ma    12       0.01
        idd_low_ma      7       0.01
        sg_v            0.203   0.0002
        sg_shift_mv     3       0.2
    }
} -result {}

test mode-rising {gain 4 to 12 through 2 ns, supply 12 to 15 mA, settling from below} -body {
    # crossing at 0.050 + 2 ln((2/3)/0.055939) = 5.006 ns, the last window
    # centred before it ends at 15/3 ns
    bench::compare [bench::run mode mode_rising] {
        step_db        -9.5424  0.02
        settle_ns       5.0     0.1
        idd_change_ma   3       0.01
        idd_high_ma    12       0.01
        idd_low_ma     15       0.01
        sg_v            0.293   0.0002
        sg_shift_mv     7       0.2
    }
} -result {}

test mode-none {lo has no effect on the attenuator, so no step and no settling} -body {
    bench::compare [bench::run mode attenuator] {
        step_db         0       0.01
        settle_ns       0       0.01
        idd_change_ma   0       0.01
        idd_high_ma    11.988   0.01
        idd_low_ma     11.988   0.01
        sg_v            0.25    0.0002
        sg_shift_mv     0       0.01
    }
} -result {}

test mode-slow {a 20 ns RC still moves over the last 4 ns, so no figure} -body {
    # 20 log((3 + 7 exp(-31/20))/(3 + 7 exp(-29/20))) = -0.30 dB between the
    # centres of the last two 2 ns spans
    set figures [bench::run mode mode_slow]
    set moving [regexp {level still moves \(\S+ dB, (\S+) dB\)} $bench::log -> drift]
    list [dict exists $figures step_db] [dict exists $figures settle_ns] $moving \
        [expr {$moving && abs($drift) > 0.25 && abs($drift) < 0.4}]
} -result {0 0 1 1}

test mode-idle {no supply current, so no figure} -body {
    set figures [bench::run mode tee]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test mode-lo-loaded {lo held at 0.6 V, so no figure} -body {
    set figures [bench::run mode step_lo_loaded]
    list [dict exists $figures step_db] [dict exists $figures settle_ns]
} -result {0 0}

test mode-no-sg {a circuit with no node sg fails} -body {
    bench::run mode mode_no_sg
} -returnCodes error -match glob -result {ngspice reported an error on mode*}

test mode-wrong-ports {a subcircuit without lo fails} -body {
    bench::run mode wrong_ports -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on mode*}

cleanupTests
