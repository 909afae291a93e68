# Known-answer tests of the function and ringing testbenches

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# function: 20 mV EMF at 6 GHz into a gain of 10 behind 50 ohm, loaded by
# 50 ohm and the bench's 100 fF, which gives 13.941 dB as the compression
# test's AC run does. The transient reads within 0.05 dB of it.
test function-linear {gain, idle current and ripple of a linear case} -body {
    bench::compare [bench::run function linear_supply] {
        gain_db    13.941  0.05
        idd_ma     11.988  0.01
        ripple_mv   0      0.001
    }
} -result {}

test function-idle {no supply current, so no figure} -body {
    set figures [bench::run function tee]
    list [dict exists $figures gain_db] [dict exists $figures idd_ma]
} -result {0 0}

test function-ripple {a 5 mV tone at rfout with no input, so no figure} -body {
    set figures [bench::run function idle_oscillation]
    list [dict exists $figures gain_db] [string match "*ripples at idle*" $bench::log]
} -result {0 1}

test function-missing-dut {a deck whose DUT file is missing fails} -body {
    catch {bench::run function no_such_case} message
} -result 1

# ringing: a 5 GHz tank of 15 kohm and 1 pF decays as exp(-t/2RC), 30 ns,
# and with 1.5 kohm, 3 ns. The reading is the longest decay time over
# neighbouring windows, so it must find the slow ring whichever of two rings
# is larger at first.
test ringing-tank {a known decay} -body {
    bench::compare [bench::run ringing ringing_tank] {
        decay_ns 30 3
    }
} -result {}

test ringing-fast {a fast known decay} -body {
    bench::compare [bench::run ringing ringing_fast] {
        decay_ns 3 0.3
    }
} -result {}

test ringing-two-fast-first {the slow ring under a larger, faster one} -body {
    bench::compare [bench::run ringing ringing_two_fast_first] {
        decay_ns 30 3
    }
} -result {}

test ringing-two-slow-first {the slow ring over a smaller, faster one} -body {
    bench::compare [bench::run ringing ringing_two_slow_first] {
        decay_ns 30 3
    }
} -result {}

# A 0.2 ns ring falls to a residue that never decays. The windows at the
# residue must not read as a long ring.
test ringing-floor {a ring that falls to the floor reads short} -body {
    expr {[dict get [bench::run ringing ringing_floor] decay_ns] < 0.5}
} -result 1

test ringing-lossless {a ring that does not decay reads 1 ms} -body {
    expr {[dict get [bench::run ringing ringing_lossless] decay_ns] > 1e3}
} -result 1

test ringing-growing {a ring that grows reads 1 ms} -body {
    expr {[dict get [bench::run ringing ringing_growing] decay_ns] > 1e3}
} -result 1

test ringing-idle {no supply current, so no figure} -body {
    dict exists [bench::run ringing tee] decay_ns
} -result 0

test ringing-still {a kick that leaves rfout still gives no figure} -body {
    dict exists [bench::run ringing ringing_still] decay_ns
} -result 0

test ringing-garbled {a DUT that ngspice cannot read fails} -body {
    catch {bench::run ringing ringing_garbled}
} -result 1

test ringing-missing-dut {a deck whose DUT file is missing fails} -body {
    catch {bench::run ringing no_such_case}
} -result 1

cleanupTests
