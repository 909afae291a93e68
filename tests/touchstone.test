# Known-answer tests of the touchstone bench and its Touchstone writer

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
source [file join $root scripts touchstone.tcl]

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc run_script {args} {
    set status [catch {exec tclsh [file join $::root scripts touchstone.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# run folders, removed at the end
set folders {}

proc scratch_folder {} {
    set folder [bench::folder]
    lappend ::folders $folder
    return $folder
}

# The deck's two dumps, as it would leave them in its run folder
proc run_folder {s_case noise_case} {
    set folder [scratch_folder]
    file copy [case $s_case] [file join $folder touchstone_s.s2p]
    file copy [case $noise_case] [file join $folder touchstone_noise.txt]
    return $folder
}

# The deck
#
# The cases run at 27 C (T = 300.15 K) and the deck refers its noise to
# T0 = 290 K, as the noise bench does. A matched attenuator of loss L has its
# optimum source at 50 ohm, Fmin = 1 + (L - 1) T/T0 and, for the 150, 37.5,
# 150 ohm pi, Rn = Re(Y22)/|Y21|^2 T/T0 = 46.875 T/T0 ohm.

test deck-attenuator {matched attenuator, L = 4} -body {
    # Fmin = 4.1050 (6.1331 dB), Rn/50 = 0.97031
    bench::compare [bench::run touchstone attenuator] {
        fmin_6g_db   6.1331  0.02
        nf50_6g_db   6.1331  0.02
        gopt_mag_6g  0       0.01
        rn_norm_6g   0.9703  0.005
        s21_6g_db   -6.0590  0.05
    }
} -result {}

test deck-series-capacitor {0.5 pF in series ahead of the attenuator} -body {
    # The capacitor is lossless, so Fmin stays and the optimum source is
    # 50 + j53.05 ohm at 6 GHz: Gamma_opt = 0.4686 at +62.06 degrees. With
    # 50 ohm the attenuator sees 50 - j53.05 ohm, so F = 4.105 + 1.092, 7.158 dB.
    bench::compare [bench::run touchstone attenuator_series_c] {
        fmin_6g_db   6.1331  0.02
        gopt_mag_6g  0.4686  0.005
        gopt_deg_6g  62.06   0.2
        nf50_6g_db   7.158   0.03
    }
} -result {}

test deck-agrees-with-noise-bench {series capacitor case, NF at 6 GHz from both benches} -body {
    set from_parameters [dict get [bench::run touchstone attenuator_series_c] nf50_6g_db]
    set from_noise [dict get [bench::run noise attenuator_series_c] nf_6g_db]
    expr {abs($from_parameters - $from_noise) < 0.02}
} -result 1

test deck-bias-off {no supply current, so no figure} -body {
    set figures [bench::run touchstone tee]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

# NF with a 50 ohm source from the noise parameters

test nf50-in-phase {Gamma_opt 0.5 at 0 degrees} -body {
    # F = 10^0.2 + 4 (0.2) (0.25)/1.5^2 = 1.67378
    format %.4f [touchstone::nf50_db 2.0 0.5 0 0.2]
} -result 2.2370

test nf50-opposite {Gamma_opt 0.5 at 180 degrees} -body {
    # F = 10^0.2 + 4 (0.2) (0.25)/0.5^2 = 2.38489
    format %.4f [touchstone::nf50_db 2.0 0.5 180 0.2]
} -result 3.7747

test nf50-matched {Gamma_opt 0, so NF is Fmin whatever Rn} -body {
    format %.4f [touchstone::nf50_db 3.0 0 45 5.0]
} -result 3.0000

# The writer

test write-known {three points, NF at 6 GHz from the written file} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise.txt]
    lassign [run_script write $folder] status output
    lassign [touchstone::read_s2p [file join $folder limba.s2p]] s_rows noise_rows
    list $status $output [llength $s_rows] [llength $noise_rows] [lindex $noise_rows 2 3]
} -result {0 {noise_points = 3
nf_check_db = 3.7747} 3 3 -45.0000}

test write-from-signoff-dir {folder from SIGNOFF_DIR, as the post step runs} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise.txt]
    set ::env(SIGNOFF_DIR) $folder
    try {
        lassign [run_script write] status output
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    list $status [file exists [file join $folder limba.s2p]]
} -result {0 1}

test write-unsound-in-band {|Gamma_opt| of 1.2 at 6 GHz fails} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise_unsound.txt]
    lassign [run_script write $folder] status output
    list $status [string match "*unsound noise parameters in band at 6*" $output] \
        [file exists [file join $folder limba.s2p]]
} -result {1 1 0}

test write-unsound-out-of-band {the same point outside the band is left out} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise_unsound.txt]
    set touchstone::band_high 5.5e9
    try {
        set count [touchstone::write [file join $folder touchstone_s.s2p] \
            [file join $folder touchstone_noise.txt] [file join $folder limba.s2p]]
    } finally {
        set touchstone::band_high 10.6e9
    }
    lassign [touchstone::read_s2p [file join $folder limba.s2p]] s_rows noise_rows
    list $count [lsearch -index 0 -real $noise_rows 6e9]
} -result {2 -1}

test write-garbled-noise {nan in the noise dump} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise_garbled.txt]
    run_script write $folder
} -match glob -result {1 *'nan' is not a finite number*}

test write-short-row {a noise row of four numbers} -body {
    set folder [run_folder touchstone_s.s2p touchstone_noise_short.txt]
    run_script write $folder
} -match glob -result {1 *expected 5 numbers, found 4*}

test write-wrong-header {S block given as the noise dump} -body {
    set folder [run_folder touchstone_s.s2p touchstone_s.s2p]
    run_script write $folder
} -match glob -result {1 *is not the touchstone bench's*}

test write-missing {no dumps in the folder} -body {
    run_script write [scratch_folder]
} -match glob -result {1 *cannot read*}

# The check against the noise bench

test compare-agree {0.07 dB apart} -body {
    run_script compare [case touchstone_check.log] [case noise_near.log]
} -result {0 {NF at 6 GHz, 50 ohm: 3.143 dB from the noise parameters, 3.213 dB from the noise bench, -0.070 dB}}

test compare-noise-higher {0.15 dB below the noise bench} -body {
    lindex [run_script compare [case touchstone_check.log] [case noise_high.log]] 0
} -result 1

test compare-noise-lower {0.15 dB above the noise bench} -body {
    lindex [run_script compare [case touchstone_check.log] [case noise_low.log]] 0
} -result 1

test compare-swapped {logs given in the wrong order} -body {
    run_script compare [case noise_near.log] [case touchstone_check.log]
} -match glob -result {1 *expected one number for touchstone nf_check_db*}

test compare-dead {the touchstone run printed no figure} -body {
    run_script compare [case touchstone_dead.log] [case noise_near.log]
} -match glob -result {1 *expected one number*}

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
