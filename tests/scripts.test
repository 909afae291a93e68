# Known-answer tests of the report scripts (budget and datasheet tables)

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]

# A budget log in the budget bench's format. Each device line is
# sqrt(share * gain^2 * 4 k T0 Rs), so its share of F - 1 is known, and
# F - 1 is the sum of the shares.
proc budget_log {sections} {
    set source [expr {4 * 1.380649e-23 * 290 * 50}]
    set names {
        channel onoise_n.xdut.xcg.xm1.nsg13_lv_nmos_idid
        gate    onoise_n.xdut.xcg.xm1.nsg13_lv_nmos_rgate
        ls      onoise_r.xdut.xls.rser
        m2      onoise_n.xdut.xcas.xm2.nsg13_lv_nmos
    }
    set text ""
    foreach {frequency gain shares} $sections {
        set total 0.0
        foreach {key share} $shares {
            set total [expr {$total + $share}]
        }
        set input [expr {sqrt($source * $total)}]
        append text "node gains at $frequency Hz\n"
        foreach name {gain_d1 gain_x gain_g2 gain_o2 gain_rfout} value {18 15 14 20 15} {
            append text "$name = $value\n"
        }
        append text "rin = 50\nnoise summary at $frequency Hz\n"
        append text "inoise_spectrum = $input\nonoise_spectrum = [expr {$input * $gain}]\n"
        foreach {key share} $shares {
            append text "[dict get $names $key] = [expr {sqrt($share * $gain ** 2 * $source)}]\n"
        }
    }
    return $text
}

proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

# run folders, removed at the end
set folders {}

proc scratch_folder {} {
    set folder [bench::folder]
    lappend ::folders $folder
    return $folder
}

proc write_file {text} {
    set folder [scratch_folder]
    set path [file join $folder input]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the row of a list table whose first cell is label, as a list of cells
proc table_row {text label} {
    set lines [split $text \n]
    set index [lsearch -exact $lines "   * - $label"]
    if {$index < 0} {
        return {}
    }
    set cells {}
    foreach line [lrange $lines [expr {$index + 1}] [expr {$index + 3}]] {
        regexp {^     - (.*)$} $line -> cell
        lappend cells $cell
    }
    return $cells
}

# Shares are chosen so that each frequency has its own largest source, and the
# third frequency has another gain, which must cancel.
set sections {
    3.1e9  10 {channel 0.6 gate 0.1 ls 0.2 m2 0.1}
    6e9    10 {channel 0.1 gate 0.5 ls 0.1 m2 0.3}
    1.06e10 3 {channel 0.2 gate 0.1 ls 0.1 m2 0.6}
}

test budget-shares {shares of F - 1 at each frequency} -body {
    lassign [run_script budget.tcl [write_file [budget_log $sections]] typical] status output
    list $status [table_row $output {M1 channel}] [table_row $output {M1 gate resistance}] \
        [table_row $output {Ls, L1 and L2}] [table_row $output M2] [table_row $output {F - 1, all}] \
        [table_row $output {NF (dB)}] [table_row $output other]
} -result {0 {0.600 0.100 0.200} {0.100 0.500 0.100} {0.200 0.100 0.100} {0.100 0.300 0.600} {1.000 1.000 1.000} {3.01 3.01 3.01} {0.000 0.000 0.000}}

test budget-gains {node gains are copied per frequency} -body {
    lassign [run_script budget.tcl [write_file [budget_log $sections]] typical] status output
    list $status [table_row $output {x (dB)}] [table_row $output {Re Zin (ohm)}]
} -result {0 {15.0 15.0 15.0} {50.0 50.0 50.0}}

test budget-cut {a log with a frequency missing fails} -body {
    lassign [run_script budget.tcl [write_file [budget_log [lrange $sections 0 5]]] typical] status output
    list $status [string match "*expected three frequencies*" $output]
} -result {1 1}

test budget-missing {a missing log fails} -body {
    lindex [run_script budget.tcl /nonexistent/run.log typical] 0
} -result 1

test budget-no-input-noise {a section without inoise_spectrum fails} -body {
    set text [regsub -all -line {^inoise_spectrum = .*$} [budget_log $sections] {}]
    lassign [run_script budget.tcl [write_file $text] typical] status output
    list $status [string match "*no inoise_spectrum*" $output]
} -result {1 1}

# datasheet: least and greatest of a corner's runs, whichever comes first
test datasheet-ranges {ranges in both orders, and a dash where a row is not held} -body {
    set folder [scratch_folder]
    file copy [file join $root tests cases values.csv] [file join $root tests cases table.md] $folder
    lassign [run_script datasheet.tcl $folder] status output
    list $status \
        [regexp -line {^\| s21 \| dB \| 14.5 \| - \| 11.5 \| - \| schematic \|$} $output] \
        [regexp -line {^\| startup \| us \| 0.1 to 0.3 \(2 runs\) \| 0.1 to 0.3 \(2 runs\) \| - \| - \| schematic \|$} $output]
} -result {0 1 1}

test datasheet-extracted {a run log that names only undrawn cells marks the rows extracted} -body {
    set folder [scratch_folder]
    file copy [file join $root tests cases values.csv] [file join $root tests cases table.md] $folder
    set extracted [write_file "        note: sf_buffer, bias_ref, supply_decap: simulated from the SPICE netlist, with no layout extracted\n"]
    set mixed [write_file "        note: cg_stage, bias_ref: simulated from the SPICE netlist, with no layout extracted\n"]
    set silent [write_file "PASS  lock\n"]
    lassign [run_script datasheet.tcl $folder $extracted] status_extracted output_extracted
    lassign [run_script datasheet.tcl $folder $mixed] status_mixed output_mixed
    list $status_extracted [regexp -line {^\| s21 \|.*\| extracted core \|$} $output_extracted] \
        $status_mixed [regexp -line {^\| s21 \|.*\| schematic \|$} $output_mixed] \
        [lindex [run_script datasheet.tcl $folder $silent] 0]
} -result {0 1 0 1 1}

test datasheet-garbled {a value that is not a number fails} -body {
    set folder [scratch_folder]
    file copy [file join $root tests cases table.md] $folder
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist\ns21,typical,high,dB,schematic"
    close $channel
    lindex [run_script datasheet.tcl $folder] 0
} -result 1

test datasheet-missing {a folder without values.csv fails} -body {
    set folder [scratch_folder]
    lindex [run_script datasheet.tcl $folder] 0
} -result 1

# results: the tables that README.md and the datasheet carry
proc results_run {folder args} {
    run_script results.tcl $folder [file join $folder run.log] \
        [file join $folder limits.toml] [file join $folder config.toml] {*}$args
}

proc results_copy {} {
    set folder [scratch_folder]
    foreach name {report.json run.log limits.toml config.toml spec} {
        file copy [file join $::root tests cases results $name] $folder
    }
    return $folder
}

proc replace_in {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test results-rows {worst and limit from the report, typical and stretch ranges from the values} -body {
    lassign [results_run [file join $root tests cases results]] status output
    list $status \
        [regexp -line {^\| S21, lowest in band \| at least 10 dB \| 15.5 dB \| 12.4 dB \| slow_hot \| extracted core \|$} $output] \
        [regexp -line {^\| S11, highest in band \| at most -8 dB \| -11.3 to -10.5 dB \| -8.5 dB \| fast_cold \| extracted core \|$} $output] \
        [regexp -line {^\| IIP3 at 6 GHz \(stretch row\) \| stretch, gates nothing \| -3.5 dBm \| -6.25 to -3.5 dBm \| over the corners \| model \|$} $output] \
        [regexp -line {^\| M1's mirror ratio \| at least 19, at most 20 \| 20.5 \| 20.5 \(missed\) \| typical \| extracted core \|$} $output] \
        [regexp -line {^\| fault_test \| yes \| caught by spec:s21: 7.5 dB \(at least 10\) at slow_hot \|$} $output] \
        [regexp {verdict SIGNOFF OPEN} $output]
} -result {0 1 1 1 1 1 1}

test results-loop {the loop bench's rows name its netlist, which holds no drawn cell} -body {
    lassign [results_run [file join $root tests cases results]] status output
    list $status \
        [regexp -line {^\| phase margin of step_bias's loop \| at least 60 deg \| 77 deg \| 77 deg \| typical \| schematic of bias_ref and step_bias \|$} $output]
} -result {0 1}

test results-order {the values in the opposite order give the same tables} -body {
    set folder [results_copy]
    set path [file join $folder spec values.csv]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] \n]
    close $channel
    string equal [lindex [results_run [file join $root tests cases results]] 1] [lindex [results_run $folder] 1]
} -result 1

test results-not-built {a row whose bench does not exist yet reads not built, from no netlist} -body {
    set folder [results_copy]
    set channel [open [file join $folder limits.toml] a]
    puts $channel "\n\[\[spec\]\]\nname = \"logic_bench\"\nfigure = \"logic.failures\"\nmax = 0"
    close $channel
    set item "\"name\": \"logic_bench\", \"status\": \"fail\", \"text\": \"there is no \[\[bench\]\] named logic yet\", \"pending\": \"a test row\""
    replace_in [file join $folder report.json] "\"name\": \"ratio_m1\"," "$item\}, \{\"name\": \"ratio_m1\","
    lassign [results_run $folder] status output
    list $status [regexp -line {^\| failed checks of the logic bench \| \| not built yet \| \| \| - \|$} $output]
} -result {0 1}

test results-schematic {a run with a drawn cell from its schematic says so} -body {
    set folder [results_copy]
    replace_in [file join $folder run.log] "sf_buffer, bias_ref" "cg_stage, sf_buffer, bias_ref"
    lassign [results_run $folder] status output
    list $status [regexp -line {^\| S21, lowest in band \|.*\| schematic \|$} $output]
} -result {0 1}

test results-splice {tables go between the markers, and the rest of the file stays} -body {
    set folder [results_copy]
    set target [file join $folder page.md]
    set channel [open $target w]
    puts $channel "# Page\n\nbefore\n<!-- results: generated by scripts/results.tcl (make datasheet), do not edit -->\nold table\n<!-- end of results -->\nafter"
    close $channel
    set status [lindex [results_run $folder $target] 0]
    set channel [open $target]
    set text [read $channel]
    close $channel
    list $status [regexp {before\n<!-- results[^\n]*-->\nFrom `signoff run} $text] [string match "*old table*" $text] \
        [regexp {\| fault_test [^\n]*\n<!-- end of results -->\nafter\n$} $text]
} -result {0 1 0 1}

test results-no-markers {a file without the markers fails} -body {
    set folder [results_copy]
    set target [file join $folder page.md]
    set channel [open $target w]
    puts $channel "# Page"
    close $channel
    lindex [results_run $folder $target] 0
} -result 1

test results-garbled {a garbled item, value or log fails} -body {
    set item [results_copy]
    replace_in [file join $item report.json] {"-8.5 dB (at most -8)} {"about -8.5 dB (at most -8)}
    set value [results_copy]
    replace_in [file join $value spec values.csv] {fast_cold,-8.5} {fast_cold,-8.5x}
    set verdict [results_copy]
    replace_in [file join $verdict run.log] "SIGNOFF OPEN" "SIGN OFF"
    list [lindex [results_run $item] 0] [lindex [results_run $value] 0] [lindex [results_run $verdict] 0]
} -result {1 1 1}

test results-missing {a run folder without its report fails} -body {
    set folder [results_copy]
    file delete [file join $folder report.json]
    lindex [results_run $folder] 0
} -result 1

# pout: transistor points and the model's inputs, checked before any run
proc pout_inputs {levels} {
    set folder [scratch_folder]
    set sim_log [file join $folder sim.log]
    set channel [open $sim_log w]
    puts $channel "Not a sign-off. Schematic of sf_buffer, bias_ref, supply_decap; runs in somewhere"
    close $channel
    set run_log [file join $folder run.log]
    set channel [open $run_log w]
    puts $channel $levels
    close $channel
    set parameters [file join $folder parameters.spice]
    set channel [open $parameters w]
    puts $channel ".param lna_gain = 4\n.param lna_c3 = 40"
    close $channel
    return [list $sim_log $run_log $parameters [file join $folder out] [file join $folder pout.png]]
}

test pout-garbled {a level line that is not a number fails} -body {
    set levels "level -30 dBm: gain 16.1 dB, compression 0 dB\nlevel -29 dBm: gain 16.x dB, compression 0 dB\nlevel -28 dBm: gain 16.1 dB, compression 0 dB"
    lassign [run_script pout.tcl {*}[pout_inputs $levels]] status output
    list $status [string match "*garbled level line*" $output]
} -result {1 1}

test pout-few {fewer than three transistor points fail} -body {
    lassign [run_script pout.tcl {*}[pout_inputs "level -30 dBm: gain 16.1 dB, compression 0 dB"]] status output
    list $status [string match "*at least 3 needed*" $output]
} -result {1 1}

test pout-missing {a missing parameter file fails} -body {
    set inputs [pout_inputs "level -30 dBm: gain 16.1 dB, compression 0 dB"]
    file delete [lindex $inputs 2]
    lassign [run_script pout.tcl {*}$inputs] status output
    list $status [string match "*is missing*" $output]
} -result {1 1}

# record: runs outside CI, from the logs that the make targets leave. signoff
# sim's own lines say "met on the schematic" and "Schematic of" whatever it ran,
# so every log here says so, and the record must not believe it.
proc currents_log {corner figures {row ""} {flag " --schematic"}} {
    set text "command: signoff sim signoff/lna.toml currents --corner $corner$flag\n"
    append text "currents $corner: $figures\n"
    if {$row ne ""} {
        append text "$row\n"
    }
    append text "Not a sign-off. Schematic of cg_stage, cas_stage; runs in x\nexit: 0\n"
    return $text
}

proc log_folder {logs} {
    set folder [scratch_folder]
    foreach {name text} $logs {
        set channel [open [file join $folder $name.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# the cells.spice that signoff leaves in a run folder, NAME.run beside NAME.log
proc run_cells {folder name point header} {
    set path [file join $folder $name.run spec currents $point]
    file mkdir $path
    set channel [open [file join $path cells.spice] w]
    puts $channel "* The cells of bench currents"
    foreach cell {cg_stage cas_stage} {
        puts $channel "* $cell$header\n.subckt $cell a b\n.ends"
    }
    puts $channel "* sf_buffer\n.subckt sf_buffer a b\n.ends"
    close $channel
}

test record-currents {corners in their own order, gm against typical, a missed row listed} -body {
    # slow_hot's log sorts first by name, but typical must lead the table
    set folder [log_folder [list \
        a_slow_hot [currents_log slow_hot {i_m1_ma=4, i_mr1_ma=0.2, ratio_m1=20, gm_m1_ms=30} \
            {row ratio_m1, missed on the schematic: 22.5 (at least 19, at most 21) at slow_hot}] \
        b_typical [currents_log typical {i_m1_ma=5, i_mr1_ma=0.25, ratio_m1=20, gm_m1_ms=40}]]]
    lassign [run_script record.tcl currents $folder] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^\| (typical|slow_hot) }]
    list $status [llength $lines] \
        [string match {| typical | 5 | 0.25 | 20 |*| 40 | 1.000 |*} [lindex $lines 0]] \
        [string match {| slow_hot | 4 |*| 30 | 0.750 |*} [lindex $lines 1]] \
        [string match "*Row ratio_m1 is missed at slow_hot: 22.5*" $output]
} -result {0 2 1 1 1}

test record-netlist {the netlist comes from the run's cells, never from signoff's status text} -body {
    set folder [log_folder [list \
        a_typical [currents_log typical {i_m1_ma=5, ratio_m1=20, gm_m1_ms=40} \
            {row ratio_m1, met on the schematic: 20 (at least 19, at most 21) at typical} ""] \
        b_slow_hot [currents_log slow_hot {i_m1_ma=4, ratio_m1=20, gm_m1_ms=30}] \
        c_slow_cold [currents_log slow_cold {i_m1_ma=4, ratio_m1=20, gm_m1_ms=30}]]]
    run_cells $folder a_typical typical ", extracted by Magic"
    run_cells $folder a_typical typical_lo_high_1 ", extracted by Magic"
    run_cells $folder c_slow_cold slow_cold ""
    lassign [run_script record.tcl currents $folder] status output
    list $status \
        [regexp -line {^\| typical \|.*\| extracted core \|$} $output] \
        [regexp -line {^\| slow_hot \|.*\| schematic \|$} $output] \
        [regexp -line {^\| slow_cold \|.*\| schematic \|$} $output] \
        [regexp {on the schematic} $output]
} -result {0 1 1 1 0}

test record-no-drawn-cell {a bench of the coil alone names no netlist of the amplifier} -body {
    set folder [log_folder [list typical [currents_log typical {i_m1_ma=5, gm_m1_ms=40} "" ""]]]
    set path [file join $folder typical.run spec currents typical]
    file mkdir $path
    set channel [open [file join $path cells.spice] w]
    puts $channel "* The cells of bench currents"
    close $channel
    lassign [run_script record.tcl currents $folder] status output
    list $status [regexp -line {^\| typical \|.*\| no drawn cell \|$} $output]
} -result {0 1}

test record-netlist-unknown {a run with no cells and no --schematic is listed} -body {
    set folder [log_folder [list typical [currents_log typical {i_m1_ma=5, gm_m1_ms=40} "" ""]]]
    lassign [run_script record.tcl currents $folder] status output
    list $status [regexp -line {^\| typical \|.*\| not known \|$} $output] \
        [string match "*its netlist is not known*" $output]
} -result {0 1 1}

test record-netlist-mixed {points of one run on different netlists fail} -body {
    set folder [log_folder [list typical [currents_log typical {i_m1_ma=5, gm_m1_ms=40} "" ""]]]
    run_cells $folder typical typical ", extracted by Magic"
    run_cells $folder typical typical_lo_high_1 ""
    lindex [run_script record.tcl currents $folder] 0
} -result 1

test record-supply {supply runs on each netlist, and the worst corner named} -body {
    set folder [scratch_folder]
    foreach corner {typical slow_cold slow_hot fast_cold} value {-10 -11 -12 -9} flag {"" "" "" " --schematic"} {
        set channel [open [file join $folder supply.$corner.log] w]
        puts $channel "command: signoff sim signoff/lna.toml supply --corner $corner --samples 0$flag"
        puts $channel "supply $corner: psr_max_db=$value, psr_max_ghz=3.3, psr_3g1_db=-11, psr_6g_db=-20, psr_10g6_db=-40, chip_max_db=1"
        puts $channel "Not a sign-off. Schematic of sf_buffer; runs in x\nexit: 0"
        close $channel
        if {$flag eq ""} {
            set path [file join $folder supply.$corner.run spec supply $corner]
            file mkdir $path
            set channel [open [file join $path cells.spice] w]
            puts $channel "* cg_stage, extracted by Magic\n* cas_stage, extracted by Magic"
            close $channel
        }
    }
    lassign [run_script record.tcl supply $folder] status output
    list $status \
        [regexp -line {^\| slow_hot \| -12 \|.*\| extracted core \|$} $output] \
        [regexp -line {^\| fast_cold \| -9 \|.*\| schematic \|$} $output] \
        [string match "*highest gain from the pad is -9 dB at 3.3 GHz, at fast_cold*" $output]
} -result {0 1 1 1}

test record-crossings {a missed row on the extracted core, in the record's own words} -body {
    set folder [log_folder [list sparam.slow_cold_high [join {
        "command: signoff sim tb/crossings.toml sparam --corner slow_cold_high --samples 0"
        "sparam slow_cold_high: s21_min_db=12, s11_max_db=-7"
        "row s11, missed on the schematic: -7 dB (at most -8) at slow_cold_high"
        "Not a sign-off. Schematic of sf_buffer; runs in x"
        "exit: 1" ""} \n]]]
    set path [file join $folder sparam.slow_cold_high.run spec sparam slow_cold_high]
    file mkdir $path
    set channel [open [file join $path cells.spice] w]
    puts $channel "* cg_stage, extracted by Magic\n* cas_stage, extracted by Magic\n* sf_buffer"
    close $channel
    lassign [run_script record.tcl crossings $folder] status output
    list $status \
        [regexp -line {^\| slow_cold_high \| 12 \| -7 \| extracted core \|$} $output] \
        [regexp -line {^\| s11 \| slow_cold_high \| missed \| -7 dB} $output] \
        [string match "*Row s11 is missed at slow_cold_high: -7 dB*" $output] \
        [string match "*The noise bench was not run.*" $output] \
        [regexp {on the schematic} $output]
} -result {0 1 1 1 1 0}

# The gain step's crossings in tests/cases/crossings_step: the step and its spread missed at
# fast_cold_rc_slow with a loop gain of 27 dB, the step missed at slow_hot_rc_fast with no loop
# run, and at typical_rc_fast a loop gain of 14 dB and a mode run that printed no figure. The
# log names sort against the corner order.
set step_cases [file join $root tests cases crossings_step]

proc step_lines {output} {
    set start [string first "## Gain step" $output]
    set end [string first "## Failures" $output]
    return [lsearch -all -inline -regexp [split [string range $output $start $end] \n] {^\| [a-z_]+ \|}]
}

test record-crossings-step {the gain step in corner order, the loop's gain either side of 20 dB} -body {
    lassign [run_script record.tcl crossings $step_cases] status output
    list $status [step_lines $output]
} -result {0 {{| typical_rc_fast | none | none | none | none | none | none | 14 | out of range |} {| slow_hot_rc_fast | 9.62 | 9.75 | 11.25 | 10.5 | 1.5 | 7 | none | no figure |} {| fast_cold_rc_slow | 17.24 | 16.9 | 20.34 | 17.5 | 3.44 | 14 | 27 | holds the replica |}}}

test record-crossings-step-rows {the step, step_typical and the spread judged, and a mode run with no figure listed} -body {
    lassign [run_script record.tcl crossings $step_cases] status output
    list $status \
        [regexp -line {^\| fast_cold_rc_slow \| 17.24 \| 1.333 \| 0.14 \| 0.014 \| 1.5 \| extracted core \|$} $output] \
        [string match "*Row step is missed at fast_cold_rc_slow: 17.24 dB*" $output] \
        [string match "*Row step is missed at slow_hot_rc_fast: 9.62 dB*" $output] \
        [string match "*Row step_spread is missed at fast_cold_rc_slow: 3.44 dB*" $output] \
        [string match "*Row step_typical (held at typical only) is missed at slow_hot_rc_fast, where it is not held*" $output] \
        [string match "*The run of mode at typical_rc_fast printed no figure (mode.typical_rc_fast.log).*" $output] \
        [string match "*Row step is not measured at typical_rc_fast*" $output] \
        [string match "*Row step_spread is missed at slow_hot_rc_fast*" $output] \
        [regexp -line {^\| fast_cold_rc_slow \| 27 \| 0.43 \| 142 \| 71.75 \| 3.3 \| no drawn cell \|$} $output] \
        [regexp -line {^\| loop_phase_margin \| fast_cold_rc_slow \| met \| 71.75 deg} $output] \
        [regexp {on the schematic} $output]
} -result {0 1 1 1 1 1 1 1 0 1 1 0}

test record-crossings-step-garbled {a garbled sg from the mode bench fails} -body {
    set folder [scratch_folder]
    file copy {*}[glob -directory $step_cases *] $folder
    set path [file join $folder mode.fast_cold_rc_slow.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {sg_v=0.014 sg_v=0.0l4} $text]
    close $channel
    lassign [run_script record.tcl crossings $folder] status output
    list $status [string match "*garbled figure*sg_v*" $output]
} -result {1 1}

test record-crossings-no-step {a record without the gain step's benches says so} -body {
    set folder [log_folder [list sparam.slow_cold_high [join {
        "command: signoff sim tb/crossings.toml sparam --corner slow_cold_high --samples 0"
        "sparam slow_cold_high: s21_min_db=12, s11_max_db=-9"
        "exit: 0" ""} \n]]]
    lassign [run_script record.tcl crossings $folder] status output
    list $status \
        [string match "*None of the mode, sparam_low and loop benches was run.*" $output] \
        [string match "*The mode bench was not run.*" $output] \
        [string match "*The sparam_low bench was not run.*" $output] \
        [string match "*The loop bench was not run.*" $output]
} -result {0 1 1 1 1}

test record-garbled-status {a row whose status is neither met, missed nor not measured fails} -body {
    set folder [log_folder [list typical [currents_log typical {ratio_m1=20, gm_m1_ms=40} \
        {row ratio_m1, passed: 20 (at least 19, at most 21) at typical}]]]
    lindex [run_script record.tcl currents $folder] 0
} -result 1

test record-no-exit {a log cut short before its exit line fails} -body {
    set folder [log_folder [list typical "command: signoff sim signoff/lna.toml currents --corner typical\ncurrents typical: gm_m1_ms=40\n"]]
    lindex [run_script record.tcl currents $folder] 0
} -result 1

test record-garbled {a figure that is not a number fails} -body {
    set folder [log_folder [list typical [currents_log typical {ratio_m1=abc, gm_m1_ms=40}]]]
    lindex [run_script record.tcl currents $folder] 0
} -result 1

test record-missing {a folder without logs fails} -body {
    lindex [run_script record.tcl crossings [scratch_folder]] 0
} -result 1

# record supply: one log for each corner, the worst gain from the pad over them
proc supply_log {corner figures} {
    set text "command: signoff sim signoff/lna.toml supply --corner $corner --samples 0 --schematic\n"
    if {$figures ne ""} {
        append text "supply $corner: $figures\n"
    }
    append text "Not a sign-off. Schematic of cg_stage, cas_stage, sf_buffer, bias_ref, supply_decap; runs in x\nexit: 0\n"
    return $text
}

proc supply_figures {worst at} {
    return "psr_max_db=$worst, psr_max_ghz=$at, psr_3g1_db=-12.5, psr_6g_db=-20.25, psr_10g6_db=-40.5, chip_max_db=1.5"
}

# The worst corner is placed first and then last in corner order, with every
# other corner lower, and the log names sort against the corner order.
proc supply_worst {worst_corner} {
    set logs {}
    foreach corner {typical slow_cold slow_hot fast_cold} name {d c b a} value {-13.5 -11.25 -12.75 -14.5} {
        if {$corner eq $worst_corner} {
            set value -9.75
        }
        lappend logs ${name}_$corner [supply_log $corner [supply_figures $value 4.2]]
    }
    lassign [run_script record.tcl supply [log_folder $logs]] status output
    set rows [lmap line [split $output \n] {
        if {![regexp {^\| (typical|slow_cold|slow_hot|fast_cold) \| (\S+) \|} $line -> corner value]} continue
        list $corner $value
    }]
    list $status [join $rows] \
        [regexp "highest gain from the pad is -9.75 dB at 4.2 GHz, at $worst_corner\\." $output] \
        [regexp {## Failures\n\nNone\.} $output]
}

test record-supply-worst-first {the worst corner is typical, first in corner order} -body {
    supply_worst typical
} -result {0 {typical -9.75 slow_cold -11.25 slow_hot -12.75 fast_cold -14.5} 1 1}

test record-supply-worst-last {the worst corner is fast_cold, last in corner order} -body {
    supply_worst fast_cold
} -result {0 {typical -13.5 slow_cold -11.25 slow_hot -12.75 fast_cold -9.75} 1 1}

test record-supply-gaps {a corner without a figure and a corner not run are listed} -body {
    set folder [log_folder [list \
        typical [supply_log typical [supply_figures -10.5 3.3]] \
        slow_cold [supply_log slow_cold ""] \
        fast_cold [supply_log fast_cold [supply_figures -11.5 3.1]]]]
    lassign [run_script record.tcl supply $folder] status output
    list $status \
        [regexp -line {^\| slow_cold \| none \| none \|} $output] \
        [string match "*The run at slow_cold printed no figure (slow_cold.log).*" $output] \
        [string match "*The supply bench was not run at slow_hot.*" $output] \
        [regexp "highest gain from the pad is -10.5 dB at 3.3 GHz, at typical\\." $output]
} -result {0 1 1 1 1}

test record-supply-garbled {a figure that is not a number fails} -body {
    set folder [log_folder [list typical [supply_log typical "psr_max_db=-10.x, psr_max_ghz=3.3"]]]
    lindex [run_script record.tcl supply $folder] 0
} -result 1

test record-supply-cut {a log cut off before its exit line fails} -body {
    set text [supply_log typical [supply_figures -10.5 3.3]]
    set folder [log_folder [list typical [string range $text 0 [string first "Not a sign-off" $text]-1]]]
    lindex [run_script record.tcl supply $folder] 0
} -result 1

test record-supply-missing {a folder without logs fails} -body {
    lindex [run_script record.tcl supply [scratch_folder]] 0
} -result 1

# record mismatch: a log for each bench and, beside it, a folder for each draw as
# signoff leaves them. A draw is the text of its run.log, and its seed is 10000 + n so
# that a seed read from the draw's number instead of its run.sp is caught.
proc mismatch_run {folder bench nominal draws {samples ""}} {
    if {$samples eq ""} {
        set samples [llength $draws]
    }
    set channel [open [file join $folder $bench.slow_cold.log] w]
    puts $channel "command: signoff sim signoff/lna.toml $bench --corner slow_cold --samples $samples"
    puts $channel "$bench slow_cold: $nominal"
    puts $channel "$bench slow_cold mismatch: compression_db=0.2..0.3(sigma 0.05)"
    puts $channel "row compression, met on the schematic: 0.26 dB (at most 1) at slow_cold"
    puts $channel "Not a sign-off. Schematic of sf_buffer; runs in x\nexit: 0"
    close $channel
    set number 0
    foreach text $draws {
        set path [file join $folder $bench.slow_cold.run spec $bench slow_cold_sample_[incr number]]
        file mkdir $path
        foreach {name body} [list run.sp ".option seed=[expr {10000 + $number}] reltol=1e-4" \
                run.log $text cells.spice "* cg_stage, extracted by Magic\n* cas_stage, extracted by Magic"] {
            set channel [open [file join $path $name] w]
            puts $channel $body
            close $channel
        }
    }
}

# The document that the record writes into, with its own text around the generated part
proc mismatch_document {folder {markers 1}} {
    set path [file join $folder mismatch.md]
    set channel [open $path w]
    puts $channel "# Mismatch\n\nOwn text before.\n"
    if {$markers} {
        puts $channel "<!-- draws: generated by scripts/record.tcl (make mismatch), do not edit -->\nstale draws\n<!-- end of draws -->"
    }
    puts $channel "\nOwn text after."
    close $channel
    return $path
}

proc compression_draw {compression m2 {extra ""}} {
    return "${extra}compression_db = $compression\nmargin_m1 = 0.7\nmargin_m2 = $m2\nmargin_m3 = 0.14\nmargin_sf = 0.56"
}

set compression_nominal "compression_db=0.26, margin_m1=0.7, margin_m2=0.058, margin_m3=0.14, margin_sf=0.56"

test record-mismatch {every draw listed, misses with the reason from their logs} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] \
        [compression_draw 0.31 0.041] \
        "Note: Starting source stepping\nError: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully." \
        [compression_draw 0.2 0.07 "Note: Transient op started\n"] \
        "Note: Transient op started\nnote: 0.00063 A through rfin's block, the operating point is a transient's and no figure is printed"]
    lassign [run_script record.tcl mismatch $folder [mismatch_document $folder]] status output
    list $status \
        [string match "*2 of 5 draws found their operating point*extracted core*" $output] \
        [regexp -line {^\| compression \| at most 1.0 dB \| no, nominal only \| 0.26 \| 0.31 \| 2 \| 0 \|$} $output] \
        [regexp -line {^\| margin_m2 \| at least 0.05 V \| no, nominal only \| 0.058 \| 0.041 \| 2 \| 1 \|$} $output] \
        [regexp -line {^\| 1 \| 10001 \| 0.25 \| 0.7 \| 0.06 \| 0.14 \| 0.56 \| none \|$} $output] \
        [regexp -line {^\| 3 \| 10003 \| none \| none \| none \| none \| none \| miss \|$} $output] \
        [string match "*compression draw 2 misses row margin_m2: 0.041*" $output] \
        [string match "*Draw 3 (seed 10003): no figure, the last error in run.log is \"Error: The operating point could not be simulated successfully.\"*" $output] \
        [string match "*Draw 4 (seed 10004): its operating point came from a transient*not used*" $output] \
        [string match "*Draw 5 (seed 10005): its operating point came from a transient*note: 0.00063 A through rfin's block*" $output] \
        [string match "*The sparam_low bench was not run.*" $output] \
        [regexp {^# Mismatch\n\nOwn text before\.\n\n<!-- draws: [^\n]*-->\n## Draws at slow_cold\n} $output] \
        [regexp {\n<!-- end of draws -->\n\nOwn text after\.\n?$} $output] \
        [string match "*stale draws*" $output]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 0}

# The worst draw of each row in both orders: compression highest, margin_m2 lowest
proc mismatch_worst {first second} {
    set folder [scratch_folder]
    mismatch_run $folder compression $::compression_nominal [list \
        [compression_draw {*}$first] [compression_draw {*}$second]]
    lassign [run_script record.tcl mismatch $folder [mismatch_document $folder]] status output
    set picks {}
    foreach row {compression margin_m2} {
        regexp -line "^\\| $row \\|\[^|\]*\\|\[^|\]*\\|\[^|\]*\\| (\\S+) \\| (\\d+) \\|" $output -> value draw
        lappend picks $value $draw
    }
    return [list $status $picks]
}

test record-mismatch-worst-first {the worst of both rows in the first draw} -body {
    mismatch_worst {0.3 0.06} {0.2 0.07}
} -result {0 {0.3 1 0.06 1}}

test record-mismatch-worst-last {the worst of both rows in the last draw} -body {
    mismatch_worst {0.2 0.07} {0.3 0.06}
} -result {0 {0.3 2 0.06 2}}

test record-mismatch-garbled {a draw's figure that is not a number fails} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] [compression_draw 0.25 0.0x]]
    lindex [run_script record.tcl mismatch $folder [mismatch_document $folder]] 0
} -result 1

test record-mismatch-missing-draw {a draw without its run folder fails} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] [compression_draw 0.25 0.06]] 3
    lindex [run_script record.tcl mismatch $folder [mismatch_document $folder]] 0
} -result 1

test record-mismatch-missing-log {a draw's folder without its run.log fails} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] [compression_draw 0.25 0.06]]
    file delete [file join $folder compression.slow_cold.run spec compression slow_cold_sample_2 run.log]
    lindex [run_script record.tcl mismatch $folder [mismatch_document $folder]] 0
} -result 1

test record-mismatch-no-markers {a document without its generated part fails} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] [compression_draw 0.25 0.06]]
    lindex [run_script record.tcl mismatch $folder [mismatch_document $folder 0]] 0
} -result 1

test record-mismatch-cut {a bench's log cut off before its exit line fails} -body {
    set folder [scratch_folder]
    mismatch_run $folder compression $compression_nominal [list \
        [compression_draw 0.25 0.06] [compression_draw 0.25 0.06]]
    set path [file join $folder compression.slow_cold.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "exit:" $text]-1]
    close $channel
    lindex [run_script record.tcl mismatch $folder [mismatch_document $folder]] 0
} -result 1

# p1db: run folders with a log for each corner, in the p1db bench's format, and
# the cells that signoff wrote for the run
proc p1db_folder {values {suffix ""} {header ", extracted by Magic"}} {
    set folder [scratch_folder]
    foreach {corner p1db} $values {
        set path [file join $folder $corner$suffix]
        file mkdir $path
        set channel [open [file join $path run.log] w]
        puts $channel "level -22 dBm: gain 14.5 dB, compression 0.2 dB"
        puts $channel "level -21 dBm: gain 14.4 dB, compression 0.3 dB"
        puts $channel "p1db_dbm = $p1db\ngain_ac_db = 14.7"
        close $channel
        set channel [open [file join $path cells.spice] w]
        puts $channel "* cg_stage$header\n* cas_stage$header\n* sf_buffer"
        close $channel
    }
    return $folder
}

set p1db_high {typical -16.5 slow_cold -17.25 slow_hot -15.75 fast_cold -18.0}
set p1db_low_suffix _first_dbm_-14.0_lo_high_1.0

test p1db-table {each corner's P1dB lands in its own row, in both modes} -body {
    set high [p1db_folder $p1db_high]
    set low [p1db_folder {typical -8.5 slow_cold -9.25 slow_hot -7.75 fast_cold -10.5} $p1db_low_suffix]
    lassign [run_script p1db.tcl $high $low] status output
    list $status \
        [regexp -line {^\| slow_cold \| -17.25 \| 14.70 \|$} $output] \
        [regexp -line {^\| fast_cold \| -18.00 \| 14.70 \|$} $output] \
        [regexp -line {^\| slow_cold \| -9.25 \| 14.70 \| met \|$} $output] \
        [regexp -line {^\| fast_cold \| -10.50 \| 14.70 \| missed \|$} $output] \
        [string match "*The aim is missed at fast_cold, with -10.50 dBm at fast_cold the lowest.*" $output] \
        [string match "*simulated the extracted core*" $output]
} -result {0 1 1 1 1 1 1}

test p1db-schematic {a run on the schematics says so} -body {
    set high [p1db_folder $p1db_high "" ""]
    set low [p1db_folder {typical -8.5 slow_cold -9.25 slow_hot -7.75 fast_cold -9.5} $p1db_low_suffix ""]
    lassign [run_script p1db.tcl $high $low] status output
    list $status [string match "*simulated the schematic*" $output] \
        [string match "*The aim is met at every corner that was run*" $output]
} -result {0 1 1}

test p1db-mixed {runs on different netlists fail} -body {
    set high [p1db_folder $p1db_high]
    set low [p1db_folder {typical -8.5 slow_cold -9.25 slow_hot -7.75 fast_cold -9.5} $p1db_low_suffix ""]
    lindex [run_script p1db.tcl $high $low] 0
} -result 1

test p1db-low-two-corners {a low-gain sweep at two corners leaves the others open} -body {
    set high [p1db_folder $p1db_high]
    set low [p1db_folder {typical -8.5 slow_cold -9.25} $p1db_low_suffix]
    lassign [run_script p1db.tcl $high $low] status output
    list $status [regexp -line {^\| slow_hot \| no result \| \| \|$} $output] \
        [string match "*no result at slow_hot and fast_cold, which was left out for time*" $output]
} -result {0 1 1}

test p1db-low-two-folders {low-gain corners from two runs are read together, a corner twice fails} -body {
    set high [p1db_folder $p1db_high]
    set first [p1db_folder {typical -8.5 slow_cold -9.25} $p1db_low_suffix]
    set second [p1db_folder {slow_hot -7.75 fast_cold -9.5} $p1db_low_suffix]
    lassign [run_script p1db.tcl $high $first $second] status output
    list $status [regexp -line {^\| fast_cold \| -9.50 \| 14.70 \| met \|$} $output] \
        [string match "*no result at*" $output] \
        [lindex [run_script p1db.tcl $high $first $first] 0]
} -result {0 1 0 1}

test p1db-missing-corner {a high-gain corner without a log fails} -body {
    set high [p1db_folder {typical -16.5 slow_cold -17.25 slow_hot -15.75}]
    set low [p1db_folder {typical -8.5} $p1db_low_suffix]
    lindex [run_script p1db.tcl $high $low] 0
} -result 1

test p1db-garbled {a P1dB that is not a number fails} -body {
    set high [p1db_folder {typical -16.5 slow_cold high slow_hot -15.75 fast_cold -18.0}]
    set low [p1db_folder {typical -8.5} $p1db_low_suffix]
    lindex [run_script p1db.tcl $high $low] 0
} -result 1

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
