# Known-answer tests of the package testbench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The expected values come from a nodal solution of the whole bench (case,
# 1 uF block, pad, 100 fF on rfout, supply bond, the IP's ground bond,
# l_rfin_gnd and the 1 uohm and 1 Gohm switches) on the deck's three grids,
# with each resistor's thermal noise at 27 C for NF. The kit's ESD diodes have
# no model in the test header, so the pad becomes a plain 96 fF and the diodes
# go. Port 1 sits between port1 and rfin_gnd, port 2 between rfout and its
# return, on vss in the product and on the board on the test chip.

set ideal_pad {
    {^xcpad } {cpad pad vss 96f}
    {^xesd_vdd } {* no diode}
    {^xesd_vss } {* no diode}
}
set no_bond [list {*}$ideal_pad {^\.param l_vss=} {.param l_vss=0 r_vss=1u}]
set test_chip [list {*}$ideal_pad {^\.param product=} {.param product=0}]
set test_chip_no_bond [list {*}$no_bond {^\.param product=} {.param product=0}]

proc both_modes {figures} {
    set expected {}
    foreach {name value tolerance} $figures {
        lappend expected ${name}_high $value $tolerance ${name}_low $value $tolerance
    }
    return $expected
}

# the product

test product-no-bond {the attenuator behind the pad, no ground bond} -body {
    # At 3.1 GHz NF is near the attenuator's own 10 log(1 + 3 T/T0) = 6.13 dB
    # at 27 C. The pad's 96 fF raises S11 to -14.2 dB and NF to 6.24 dB at 10.6 GHz.
    bench::compare [bench::run package attenuator -replace $no_bond] [both_modes {
        k_min       2.125    0.01
        delta_max   0.37795  0.005
        s11_max_db -14.1549  0.05
        s21_min_db  -6.30216 0.02
        nf_max_db   6.2368   0.02
    }]
} -result {}

test product-bond {0.3 nH and 0.1 ohm in series with the input, port 2 on vss} -body {
    # The bond and the pad form a low-pass section, so S11 falls from -14.2 to
    # -25.6 dB. Low gain adds a noiseless 20 mS across rfout, which leaves NF
    # where it is.
    bench::compare [bench::run package switched_attenuator -replace $ideal_pad] {
        k_min_high       2.12876  0.01
        delta_max_high   0.34559  0.005
        s11_max_db_high -25.5825  0.1
        s21_min_db_high  -6.37762 0.02
        nf_max_db_high   6.36152  0.02
        k_min_low        4.01003  0.01
        delta_max_low    0.21741  0.005
        s11_max_db_low  -18.3716  0.05
        s21_min_db_low   -9.88425 0.02
        nf_max_db_low    6.36152  0.02
    }
} -result {}

test product-highpass {worst S11, S21 and NF at 3.1 GHz, K and Delta at 30.2 GHz} -body {
    bench::compare [bench::run package highpass -idd_min 0 -replace $ideal_pad] [both_modes {
        k_min       1.00565  0.002
        delta_max   0.73632  0.005
        s11_max_db  -6.4551  0.05
        s21_min_db  -5.83798 0.02
        nf_max_db   4.07281  0.02
    }]
} -result {}

test product-lowpass {worst S11, S21 and NF at 10.6 GHz, K at 0.1 GHz} -body {
    bench::compare [bench::run package lowpass -idd_min 0 -replace $ideal_pad] [both_modes {
        k_min       1.00004  0.002
        delta_max   0.56366  0.005
        s11_max_db  -8.3303  0.05
        s21_min_db  -6.40534 0.02
        nf_max_db   4.35584  0.02
    }]
} -result {}

test product-noise-rising {NF from 0.81 dB at 3.1 GHz to 2.76 dB at 10.6 GHz} -body {
    bench::compare [bench::run package noise_rising -idd_min 0 -replace $ideal_pad] [both_modes {
        nf_max_db   2.75822  0.02
    }]
} -result {}

test product-noise-falling {NF from 1.88 dB at 3.1 GHz to 0.42 dB at 10.6 GHz} -body {
    bench::compare [bench::run package noise_falling -idd_min 0 -replace $ideal_pad] [both_modes {
        nf_max_db   1.88264  0.02
    }]
} -result {}

test product-idle {no supply current, no figure} -body {
    set figures [bench::run package tee -replace $ideal_pad]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test product-starved {6 mA against the 10 mA threshold, no figure} -body {
    set figures [bench::run package starved -replace $ideal_pad]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test product-wrong-ports {subcircuit with two ports} -body {
    bench::run package wrong_ports -idd_min 0 -replace $ideal_pad
} -returnCodes error -match glob -result {ngspice failed on package*}

test product-missing-dut {case file missing} -body {
    bench::run package no_such_case -idd_min 0 -replace $ideal_pad
} -returnCodes error -match glob -result {ngspice failed on package*}

# the test chip

test chip-attenuator {no ground bond and no pad, the sparam bench's attenuator answer and no NF} -body {
    set figures [bench::run package attenuator -replace $test_chip_no_bond]
    list [bench::compare $figures [both_modes {
        k_min       2.125    0.01
        delta_max   0.25     0.01
        s11_max_db -27.7314  0.05
        s21_min_db  -6.1394  0.05
    }]] [dict exists $figures nf_max_db_high] [dict exists $figures nf_max_db_low]
} -result {{} 0 0}

test chip-highpass {no ground bond, worst S11 and S21 at 3.1 GHz, K and Delta at 30.2 GHz} -body {
    bench::compare [bench::run package highpass -idd_min 0 -replace $test_chip_no_bond] [both_modes {
        k_min       1.0037   0.01
        delta_max   0.6987   0.01
        s11_max_db  -6.2709  0.05
        s21_min_db  -5.8845  0.05
    }]
} -result {}

test chip-bond {the attenuator's output current returns through 0.3 nH and 0.1 ohm} -body {
    # The bond is in port 2's loop only. It moves S11 from -27.7 dB to
    # -39.8 dB and S21 from -6.14 to -6.25 dB. Low gain adds 50 ohm across
    # rfout, so K rises to 4.02.
    bench::compare [bench::run package switched_attenuator -replace $test_chip] {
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

test chip-board-return {port 1 on the board, so 0.3 nH and 0.1 ohm sit in both ports' loops} -body {
    # The attenuator's shunt arms now return through the bond for both ports,
    # which lowers K from 2.13 to 1.74 and moves S11 from -39.8 to -37.7 dB.
    bench::compare [bench::run package attenuator \
            -replace [list {*}$test_chip {^\.param port1_board=} {.param port1_board=1}]] [both_modes {
        k_min       1.7408   0.01
        delta_max   0.27858  0.01
        s11_max_db -37.729   0.1
        s21_min_db  -5.9893  0.05
    }]
} -result {}

test chip-rfin-ground {1 nH between rfin's ground and vss, in series with port 1} -body {
    # 50 ohm from rfin to rfout and nothing to vss: every path is in series,
    # so K = 1 at every frequency. Without l_rfin_gnd S11 is -9.55 dB (at
    # 3.1 GHz) and S21 -3.83 dB.
    bench::compare [bench::run package series_resistor \
            -replace [list {*}$test_chip {^\.param l_rfin_gnd=} {.param l_rfin_gnd=1n}]] [both_modes {
        k_min       1.0      0.01
        delta_max   0.8535   0.01
        s11_max_db  -5.7373  0.05
        s21_min_db  -4.6994  0.05
    }]
} -result {}

test chip-idle {no supply current, no figure} -body {
    set figures [bench::run package tee -replace $test_chip]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test chip-starved {6 mA against the 10 mA threshold, no figure} -body {
    set figures [bench::run package starved -replace $test_chip]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test chip-wrong-ports {subcircuit with two ports} -body {
    bench::run package wrong_ports -idd_min 0 -replace $test_chip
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
        [regexp -all -line {^    .* --at product=0 --at port1_board=1 --at l_vss=} $record]
} -result {1 11}

test search-specified {the product as CI runs it first, then the test chip, each with its own table} -body {
    set record [search 78 120]
    list [regexp -line {^    tclsh \S+ 78 120 signoff/lna.toml package --corner \S+ --samples 0 --out \S+/run1$} $record] \
        [regexp -line {^    tclsh \S+ 78 120 signoff/lna.toml package --corner \S+ --samples 0 --at product=0 --out \S+/run2$} $record] \
        [regexp -line {^\| package_k_low \| met \| 1.78 \(at least 1\) \|$} $record] \
        [regexp -line {^\| slow_hot \| 4.28 \| 3.28 \| 0.5 \| 0.5 \| -12.9 \| -11.9 \| none \| none \| 4.5 \| 10.5 \|$} $record] \
        [regexp -line {^\| slow_hot \| 4.28 \| 3.28 \| 0.5 \| 0.5 \| -12.9 \| -11.9 \| none \| none \|$} $record] \
        [regexp {on the schematic} $record]
} -result {1 1 1 1 1 0}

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
