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
# so the last 10 ns against the first 10 ns read exp(-90/30) = 0.0498. A
# lossless tank keeps ringing, 1.0.
test ringing-tank {a known decay} -body {
    bench::compare [bench::run ringing ringing_tank] {
        ring_ratio 0.0498 0.005
    }
} -result {}

test ringing-lossless {a ring that does not decay} -body {
    bench::compare [bench::run ringing ringing_lossless] {
        ring_ratio 1.0 0.02
    }
} -result {}

test ringing-idle {no supply current, so no figure} -body {
    dict exists [bench::run ringing tee] ring_ratio
} -result 0

cleanupTests
