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

# record: runs outside CI, from the logs that the make targets leave
proc currents_log {corner figures {row ""} {schematics "cg_stage, cas_stage"}} {
    set text "command: signoff sim signoff/lna.toml currents --corner $corner --schematic\n"
    append text "currents $corner: $figures\n"
    if {$row ne ""} {
        append text "$row\n"
    }
    append text "Not a sign-off. Schematic of $schematics; runs in x\nexit: 0\n"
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
        [string match "*Row ratio_m1 is missed on the schematic at slow_hot*" $output]
} -result {0 2 1 1 1}

test record-netlist {runs on the extracted core and on the schematic are told apart} -body {
    set folder [log_folder [list \
        a_typical [currents_log typical {i_m1_ma=5, ratio_m1=20, gm_m1_ms=40} "" "sf_buffer, bias_ref, supply_decap"] \
        b_slow_hot [currents_log slow_hot {i_m1_ma=4, ratio_m1=20, gm_m1_ms=30} "" "cg_stage, cas_stage, sf_buffer"]]]
    lassign [run_script record.tcl currents $folder] status output
    list $status \
        [regexp -line {^\| typical \|.*\| extracted core \|$} $output] \
        [regexp -line {^\| slow_hot \|.*\| schematic \|$} $output]
} -result {0 1 1}

test record-garbled {a figure that is not a number fails} -body {
    set folder [log_folder [list typical [currents_log typical {ratio_m1=abc, gm_m1_ms=40}]]]
    lindex [run_script record.tcl currents $folder] 0
} -result 1

test record-missing {a folder without logs fails} -body {
    lindex [run_script record.tcl crossings [scratch_folder]] 0
} -result 1

# p1db: a run folder with a log for each corner, in the p1db bench's format
proc p1db_folder {values} {
    set folder [scratch_folder]
    foreach {corner p1db} $values {
        file mkdir [file join $folder $corner]
        set channel [open [file join $folder $corner run.log] w]
        puts $channel "level -22 dBm: gain 14.5 dB, compression 0.2 dB"
        puts $channel "level -21 dBm: gain 14.4 dB, compression 0.3 dB"
        puts $channel "p1db_dbm = $p1db\ngain_ac_db = 14.7"
        close $channel
    }
    return $folder
}

set p1db_sim_log [write_file "Not a sign-off. Schematic of cg_stage, cas_stage; runs in somewhere\n"]

test p1db-table {each corner's P1dB lands in its own row} -body {
    set folder [p1db_folder {typical -16.5 slow_cold -17.25 slow_hot -15.75 fast_cold -18.0}]
    lassign [run_script p1db.tcl $p1db_sim_log $folder] status output
    list $status \
        [regexp -line {^\| slow_cold \| -17.25 \| 14.70 \| 0.30 \|$} $output] \
        [regexp -line {^\| fast_cold \| -18.00 \| 14.70 \| 0.30 \|$} $output] \
        [regexp -line {Schematic of cg_stage, cas_stage\.} $output]
} -result {0 1 1 1}

test p1db-extracted {a run with both drawn cells extracted says so} -body {
    set folder [p1db_folder {typical -16.5 slow_cold -17.25 slow_hot -15.75 fast_cold -18.0}]
    set log [write_file "Not a sign-off. Schematic of sf_buffer, bias_ref, supply_decap; runs in somewhere\n"]
    lassign [run_script p1db.tcl $log $folder] status output
    list $status [regexp -line {Extracted core \(cg_stage and cas_stage from their layouts\), with sf_buffer, bias_ref, supply_decap from their schematics\.} $output]
} -result {0 1}

test p1db-missing-corner {a corner without a log fails} -body {
    set folder [p1db_folder {typical -16.5 slow_cold -17.25 slow_hot -15.75}]
    lindex [run_script p1db.tcl $p1db_sim_log $folder] 0
} -result 1

test p1db-garbled {a P1dB that is not a number fails} -body {
    set folder [p1db_folder {typical -16.5 slow_cold high slow_hot -15.75 fast_cold -18.0}]
    lindex [run_script p1db.tcl $p1db_sim_log $folder] 0
} -result 1

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
