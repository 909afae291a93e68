# Known-answer tests of the package testbench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The expected values come from a nodal solution of the whole bench (case,
# 1 uF block, 100 fF on rfout, supply bond, the IP's ground bond and
# l_rfin_gnd) on the deck's two grids, which gives the sparam bench's answers
# for its own cases. Port 1 sits between rfin and rfin's ground, port 2
# between rfout and the board.

set no_bond {{^\.param l_vss=} {.param l_vss=0 r_vss=1u}}

proc both_modes {figures} {
    set expected {}
    foreach {name value tolerance} $figures {
        lappend expected ${name}_high $value $tolerance ${name}_low $value $tolerance
    }
    return $expected
}

test package-attenuator {with no ground bond the sparam bench's attenuator answer} -body {
    bench::compare [bench::run package attenuator -replace $no_bond] [both_modes {
        k_min       2.125    0.01
        delta_max   0.25     0.01
        s11_max_db -27.7314  0.05
        s21_min_db  -6.1394  0.05
    }]
} -result {}

test package-highpass {no ground bond, worst S11 and S21 at 3.1 GHz, K and Delta at 30.2 GHz} -body {
    bench::compare [bench::run package highpass -idd_min 0 -replace $no_bond] [both_modes {
        k_min       1.0037   0.01
        delta_max   0.6987   0.01
        s11_max_db  -6.2709  0.05
        s21_min_db  -5.8845  0.05
    }]
} -result {}

test package-bond {the attenuator's output current returns through 0.3 nH and 0.1 ohm} -body {
    # The bond is in port 2's loop only. It moves S11 from -27.7 dB to
    # -39.8 dB and S21 from -6.14 to -6.25 dB. Low gain adds 50 ohm across
    # rfout, so K rises to 4.02.
    bench::compare [bench::run package switched_attenuator] {
        k_min_high       2.1288  0.01
        delta_max_high   0.2495  0.01
        s11_max_db_high -39.798  0.1
        s21_min_db_high  -6.25   0.05
        k_min_low        4.016   0.01
        delta_max_low    0.1048  0.01
        s11_max_db_low  -21.281  0.05
        s21_min_db_low   -9.6965 0.05
    }
} -result {}

test package-board-return {port 1 on the board, so 0.3 nH and 0.1 ohm sit in both ports' loops} -body {
    # The attenuator's shunt arms now return through the bond for both ports,
    # which lowers K from 2.13 to 1.74 and moves S11 from -39.8 to -37.7 dB.
    bench::compare [bench::run package attenuator \
            -replace {{^\.param port1_board=} {.param port1_board=1}}] [both_modes {
        k_min       1.7408   0.01
        delta_max   0.27858  0.01
        s11_max_db -37.729   0.1
        s21_min_db  -5.9893  0.05
    }]
} -result {}

test package-rfin-ground {1 nH between rfin's ground and vss, in series with port 1} -body {
    # 50 ohm from rfin to rfout and nothing to vss: every path is in series,
    # so K = 1 at every frequency. Without l_rfin_gnd S11 is -9.55 dB (at
    # 3.1 GHz) and S21 -3.83 dB.
    bench::compare [bench::run package series_resistor \
            -replace {{^\.param l_rfin_gnd=} {.param l_rfin_gnd=1n}}] [both_modes {
        k_min       1.0      0.01
        delta_max   0.8535   0.01
        s11_max_db  -5.7373  0.05
        s21_min_db  -4.6994  0.05
    }]
} -result {}

test package-idle {no supply current, no figure} -body {
    set figures [bench::run package tee]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test package-starved {6 mA against the 10 mA threshold, no figure} -body {
    set figures [bench::run package starved]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test package-wrong-ports {subcircuit with two ports} -body {
    bench::run package wrong_ports -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on package*}

test package-missing-dut {case file missing} -body {
    bench::run package no_such_case -idd_min 0
} -returnCodes error -match glob -result {ngspice failed on package*}

# The inductance search, with a stand-in for signoff sim whose least K
# crosses 1 at a known inductance

proc search {args} {
    set folder [bench::folder]
    try {
        set sim [list tclsh [file join $bench::root tests cases package_sim.tcl] {*}$args]
        cd $bench::root
        return [exec tclsh scripts/package.tcl $folder -sim $sim 2>@1]
    } finally {
        file delete -force $folder
    }
}

test search-bisection {K reaches 1 at 78 pH, five halvings of 0 to 160 pH} -body {
    # 160 and 80 miss, 40, 60, 70 and 75 hold
    set record [search 78 500]
    list [regexp {\| K above 1 \| met up to 75 pH, missed at 80 pH \|} $record] \
        [regexp {\| 80 pH \| 0.98 \| fast_cold, low gain \| no \|} $record] \
        [regexp {\| fast_cold \| low gain \| 75 pH \| 80 pH \| 78 pH \|} $record] \
        [regexp {\| typical \| high gain \| at least 160 pH \| - \| - \|} $record] \
        [regexp {simulated the extracted core} $record]
} -result {1 1 1 1 1}

test search-s11 {S11 reaches -8 dB at 120 pH, from the runs that K left} -body {
    # K leaves S11 met up to 80 pH and missed at 160; 120 holds, then three misses
    set record [search 78 120]
    list [regexp {\| S11 at most -8 dB \| met up to 120 pH, missed at 125 pH \|} $record] \
        [regexp -all -line {^    .* --at port1_board=1 --at l_vss=} $record]
} -result {1 11}

test search-specified {the CI case runs first, and its rows are met in the record's own words} -body {
    set record [search 78 120]
    list [regexp -line {^    tclsh \S+ 78 120 signoff/lna.toml package --corner \S+ --samples 0 --out \S+/run1$} $record] \
        [regexp -line {^\| package_k_low \| met \| 1.78 \(at least 1\) \|$} $record] \
        [regexp {on the schematic} $record]
} -result {1 1 0}

test search-whole-range {K holds at 160 pH, so the search stops at its upper end} -body {
    regexp {\| K above 1 \| met over the whole search, so at least 160 pH \|} [search 2000 5000]
} -result 1

test search-missed-at-zero {K under 1 with no inductance} -body {
    regexp {\| K above 1 \| missed already at 0 pH \|} [search -50 120]
} -result 1

test search-garbled {a figure without a number stops the search} -body {
    search 180 250 garbled
} -returnCodes error -match glob -result {*garbled figure*}

cleanupTests
