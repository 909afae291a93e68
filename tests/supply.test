# Known-answer tests of the supply rejection testbench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The expected values come from a nodal solution of the bench: the pad
# ripple through 1 nH and 0.1 ohm to vdd, 100 ohm from vdd to ground in the
# case, and rfout loaded by 50 ohm and 100 fF.

test supply-divider {50 ohm from vdd to rfout, worst at 3.1 GHz} -body {
    # At low frequency 50/(50 + 50) is -6.02 dB from the chip's vdd, and the
    # bond's reactance takes more of the ripple as the frequency rises.
    bench::compare [bench::run supply supply_divider] {
        psr_max_db   -6.5896  0.05
        psr_max_ghz   3.1     0.01
        psr_3g1_db   -6.5896  0.05
        psr_6g_db    -7.8440  0.05
        psr_10g6_db -10.3264  0.05
        chip_max_db  -6.0309  0.05
    }
} -result {}

test supply-coupling {0.2 pF from vdd to rfout, worst at 9.5 GHz} -body {
    bench::compare [bench::run supply supply_coupling] {
        psr_max_db   -6.7951  0.05
        psr_max_ghz   9.5     0.01
        psr_3g1_db  -14.1407  0.05
        psr_6g_db    -8.6684  0.05
        psr_10g6_db  -6.9286  0.05
        chip_max_db  -6.5364  0.05
    }
} -result {}

test supply-starved {6 mA against the 10 mA threshold, no figure} -body {
    set figures [bench::run supply starved]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test supply-wrong-ports {subcircuit with two ports} -body {
    bench::run supply wrong_ports -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on supply*}

cleanupTests
