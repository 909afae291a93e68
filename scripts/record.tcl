# Records of the runs outside CI, from the logs that make crossings, make
# sensitivity, make currents, make supply and make mismatch leave
# usage: tclsh scripts/record.tcl crossings|sensitivity|currents|supply FOLDER > doc/NAME.md
#        tclsh scripts/record.tcl mismatch FOLDER doc/mismatch.md > build/mismatch.md

set corners {typical slow_cold slow_hot fast_cold slow_cold_high fast_hot_low
    fast_hot_high typical_rc_slow typical_rc_fast slow_cold_rc_fast
    slow_hot_rc_fast fast_cold_rc_slow}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlists.tcl]

proc fail {message} {
    puts stderr "record: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One log: the command, then signoff sim's output, then the exit status. A row's
# status is kept as met, missed or not measured, and the netlist comes from the run.
proc parse_log {path} {
    set run [dict create log [file tail $path] path $path figures {} sets {} rows {} \
        netlist "" command "" exit ""]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^command: (.*)$} $line -> command]} {
            dict set run command $command
            if {![regexp {^signoff sim (\S+) (\S+) --corner (\S+)} $command -> \
                    config bench corner]} {
                fail "$path: unexpected command $command"
            }
            dict set run config $config
            dict set run bench $bench
            dict set run corner $corner
        } elseif {[regexp {^exit: (\d+)$} $line -> status]} {
            dict set run exit $status
        } elseif {[regexp {^row (\S+), ([^:]*): (.*)$} $line -> row status text]} {
            if {![regexp {^(met|missed|not measured)\M} $status -> status]} {
                fail "$path: garbled row status '$status'"
            }
            dict lappend run rows [list $row $status $text]
        } elseif {[dict get $run command] ne ""
                && [regexp {^(\S+) (\S+)((?: [^:\s]+)*): (.*)$} $line -> bench corner extra list]
                && $bench eq [dict get $run bench] && $corner eq [dict get $run corner]} {
            # signoff sums up the mismatch draws in ranges, and make mismatch reads each draw instead
            if {[string trim $extra] eq "mismatch"} {
                continue
            }

            # a bench swept with --at or a row's at prints a line for each setting
            set figures {}
            foreach item [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]
                        || ![string is double -strict $value]} {
                    fail "$path: garbled figure '$item'"
                }
                dict set figures $name $value
                dict set run figures $name $value
            }
            dict set run sets [string trim $extra] $figures
        }
    }
    if {[dict get $run command] eq "" || [dict get $run exit] eq ""} {
        fail "$path: no command or exit line"
    }
    dict set run netlist [run_netlist $path [dict get $run command]]
    return $run
}

# The netlist that a run simulated. signoff's own status text says "schematic"
# even for a run on the extracted core, so it is never read. The cells.spice
# that signoff wrote into the run folder (the log's name with .run) decides,
# and where there is none the command's --schematic does.
proc run_netlist {path command} {
    set words {}
    set pattern [file join [file rootname $path].run spec * * cells.spice]
    foreach cells [glob -nocomplain $pattern] {
        set text [read_file $cells]
        set word [cells_netlist $text]
        set drawn 0
        foreach cell $::drawn_cells {
            if {[regexp -line "^\\* $cell\\M" $text]} {
                incr drawn
            }
        }
        if {!$drawn} {
            set word "no drawn cell"
        }
        lappend words $word
    }
    set words [lsort -unique $words]
    if {[llength $words] > 1} {
        fail "$path: the run's points simulated different netlists"
    }
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    if {"--schematic" in $command} {
        return schematic
    }
    return ""
}

proc load_runs {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.log]]
    if {![llength $paths]} {
        fail "no logs in $folder"
    }
    set runs {}
    foreach path $paths {
        lappend runs [parse_log $path]
    }
    return $runs
}

proc corner_rank {corner} {
    set rank [lsearch -exact $::corners $corner]
    return [expr {$rank < 0 ? 99 : $rank}]
}

proc by_corner {a b} {
    expr {[corner_rank [dict get $a corner]] - [corner_rank [dict get $b corner]]}
}

proc select {runs key value} {
    set found {}
    foreach run $runs {
        if {[dict get $run $key] eq $value} {
            lappend found $run
        }
    }
    return [lsort -command by_corner $found]
}

proc number {value} {
    return [format %.4g $value]
}

# Rows that the specification or the project hold at named corners only
proc held_corners {} {
    set held [dict create]
    foreach row [spec_rows] {
        if {[llength [dict get $row corners]]} {
            dict set held [dict get $row name] [dict get $row corners]
        }
    }
    return $held
}

# A table of every figure of one bench, a line for each run
proc figure_table {runs} {
    set names {}
    foreach run $runs {
        foreach name [dict keys [dict get $run figures]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    if {![llength $names]} {
        return "No run of this bench printed a figure.\n"
    }
    set text "| Corner | [join $names { | }] | Netlist |\n"
    append text "|---|[string repeat ---| [llength $names]]---|\n"
    foreach run $runs {
        set sets [dict get $run sets]
        if {![dict size $sets]} {
            set sets {{} {}}
        }
        dict for {extra figures} $sets {
            set corner [dict get $run corner]
            if {$extra ne ""} {
                append corner " ($extra)"
            }
            set cells {}
            foreach name $names {
                if {[dict exists $figures $name]} {
                    lappend cells [number [dict get $figures $name]]
                } else {
                    lappend cells "none"
                }
            }
            append text "| $corner | [join $cells { | }] | [netlist_word $run] |\n"
        }
    }
    return $text
}

proc netlist_word {run} {
    set netlist [dict get $run netlist]
    if {$netlist eq ""} {
        return "not known"
    }
    return $netlist
}

# Rows judged, and a plain list of everything that failed or was missed
proc row_table {runs held} {
    set text "| Row | Corner | Status | Figure |\n|---|---|---|---|\n"
    set problems {}
    foreach run $runs {
        set corner [dict get $run corner]
        set where "[dict get $run bench] at $corner"
        if {[regexp { --at (\S+)} [dict get $run command] -> setting]} {
            append where " ($setting)"
        }
        if {![dict size [dict get $run figures]]} {
            lappend problems "The run of $where printed no figure ([dict get $run log])."
        }
        if {[dict get $run netlist] eq ""} {
            lappend problems "The run of $where left no cells.spice and was not given --schematic, so its netlist is not known ([dict get $run log])."
        }
        foreach row [dict get $run rows] {
            lassign $row name status figure
            set note ""
            if {[dict exists $held $name] && $corner ni [dict get $held $name]} {
                set note " (held at [join [dict get $held $name] {, }] only)"
            }
            append text "| $name$note | $corner | $status | $figure |\n"
            if {![string match met* $status]} {
                if {$note eq ""} {
                    lappend problems "Row $name is $status at $corner: $figure."
                } else {
                    lappend problems "Row $name$note is $status at $corner, where it is not held: $figure."
                }
            }
        }

        # signoff sim exits 1 on a missed row, so only an exit with every row met is news
        set missed [llength [lsearch -all -not -glob [lmap row [dict get $run rows] {lindex $row 1}] met*]]
        if {[dict get $run exit] != 0 && !$missed} {
            lappend problems "The run of $where ended with exit status [dict get $run exit] ([dict get $run log])."
        }
    }
    return [list $text $problems]
}

# The gain step at each crossing, from the mode, sparam_low and loop runs. With 20 dB of
# DC gain the loop holds its replica within 10% of the rppd reference. Under that it has
# run out of range, at its floor or its top, and sg sits where the output stage leaves it.
set held_db 20

proc step_table {runs} {
    set benches {mode sparam_low loop}
    set corners {}
    foreach run [lsort -command by_corner $runs] {
        if {[dict get $run bench] in $benches && [dict get $run corner] ni $corners} {
            lappend corners [dict get $run corner]
        }
    }
    if {![llength $corners]} {
        return "None of the mode, sparam_low and loop benches was run.\n"
    }
    set text "| Corner | Step, mode (dB) | Step at 6 GHz, sparam_low (dB) | Step at 3.1 GHz (dB) | Step at 10.6 GHz (dB) | Spread (dB) | sg in low gain (mV) | DC loop gain (dB) | step_bias's loop |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set figures [dict create]
        foreach run [select $runs corner $corner] {
            if {[dict get $run bench] in $benches} {
                dict for {name value} [dict get $run figures] {
                    dict set figures [dict get $run bench].$name $value
                }
            }
        }
        set cells {}
        foreach name {mode.step_db sparam_low.step_6g_db sparam_low.step_3g1_db
                sparam_low.step_10g6_db sparam_low.step_spread_db} {
            if {[dict exists $figures $name]} {
                lappend cells [number [dict get $figures $name]]
            } else {
                lappend cells none
            }
        }
        if {[dict exists $figures mode.sg_v]} {
            lappend cells [number [expr {[dict get $figures mode.sg_v] * 1e3}]]
        } else {
            lappend cells none
        }
        if {[dict exists $figures loop.loop_gain_db]} {
            set gain [dict get $figures loop.loop_gain_db]
            lappend cells [number $gain]
            if {$gain >= $::held_db} {
                lappend cells "holds the replica"
            } else {
                lappend cells "out of range"
            }
        } else {
            lappend cells none "no figure"
        }
        append text "| $corner | [join $cells { | }] |\n"
    }
    return $text
}

proc problem_list {problems} {
    if {![llength $problems]} {
        return "None. Every run printed its figures, and every row judged was met.\n"
    }
    set text ""
    foreach problem $problems {
        append text "- $problem\n"
    }
    return $text
}

proc run_list {runs} {
    set commands {}
    foreach run $runs {
        lappend commands "    [dict get $run command]"
    }
    return [join $commands \n]
}

# Every row of the specification and of the project, with its limits
proc spec_rows {} {
    set rows {}
    foreach path {signoff/lna.limits.toml signoff/lna.toml} {
        set text [read_file [file join $::root $path]]
        foreach chunk [lrange [split [string map {"\[\[" "\x01"} $text] \x01] 1 end] {
            if {![regexp {^spec\]\]} $chunk]
                    || ![regexp {\nname = "([^"]+)"} $chunk -> name]
                    || ![regexp {\nfigure = "([^".]+)\.([^"]+)"} $chunk -> bench figure]} {
                continue
            }
            set row [dict create name $name bench $bench figure $figure min "" max "" \
                unit "" samples 0 corners {} at [regexp {\nat = } $chunk]]
            foreach key {min max samples} {
                if {[regexp "\n$key = (\\S+)" $chunk -> value]} {
                    dict set row $key $value
                }
            }
            regexp {\nunit = "([^"]*)"} $chunk -> unit
            if {[info exists unit]} {
                dict set row unit $unit
                unset unit
            }
            if {[regexp {\ncorners = \[([^\]]*)\]} $chunk -> list]} {
                dict set row corners [string map {\" "" , ""} $list]
            }
            lappend rows $row
        }
    }
    return $rows
}

# The rows that hold a draw of a bench at a corner: those on its figures with no
# setting of their own
proc draw_rows {rows bench corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row bench] eq $bench && ![dict get $row at]
                && (![llength [dict get $row corners]] || $corner in [dict get $row corners])} {
            lappend found $row
        }
    }
    return $found
}

proc limit_text {row} {
    set unit [dict get $row unit]
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {$unit ne ""} {
        append text " $unit"
    }
    return $text
}

proc row_met {row value} {
    if {[dict get $row min] ne "" && $value < [dict get $row min]} {
        return 0
    }
    if {[dict get $row max] ne "" && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# One draw from its folder: the seed from run.sp, and the figures, a transient
# operating point and the last error from run.log
proc parse_draw {path number} {
    foreach name {run.sp run.log} {
        if {![file exists [file join $path $name]]} {
            fail "$path: no $name"
        }
    }
    if {![regexp -line {^\.option seed=(\d+)} [read_file [file join $path run.sp]] -> seed]} {
        fail "$path: run.sp sets no seed"
    }
    set draw [dict create number $number seed $seed figures {} transient 0 error "" note ""]
    foreach line [split [read_file [file join $path run.log]] \n] {
        if {[regexp {^([A-Za-z_]\w*) = (.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path/run.log: garbled figure '$line'"
            }
            if {[dict exists $draw figures $name]} {
                fail "$path/run.log: figure $name printed twice"
            }
            dict set draw figures $name $value
        } elseif {[string match "*Transient op started*" $line]} {
            dict set draw transient 1
        } elseif {[regexp -nocase {^\s*(error\M.*)$} $line -> text]} {
            dict set draw error [string trim $text]
        } elseif {[regexp {^note: (.*)$} $line -> text]} {
            dict set draw note [string trim $text]
        }
    }
    return $draw
}

# Every draw of a run, in the order of their numbers. signoff names draw n of a run
# CORNER_sample_n in the run's folder, and each must be there.
proc load_draws {run} {
    if {![regexp { --samples (\d+)} [dict get $run command] -> samples] || $samples < 2} {
        fail "[dict get $run log]: the command asks for no mismatch draws"
    }
    set corner [dict get $run corner]
    set pattern [file join [file rootname [dict get $run path]].run spec [dict get $run bench] ${corner}_sample_*]
    set draws {}
    foreach path [glob -nocomplain -type d $pattern] {
        if {[regexp "_sample_(\\d+)\$" $path -> number]} {
            lappend draws [list $number $path]
        }
    }
    if {[llength $draws] != $samples} {
        fail "[dict get $run log]: $samples draws asked for, [llength $draws] run folders found"
    }
    return [lmap item [lsort -integer -index 0 $draws] {parse_draw [lindex $item 1] [lindex $item 0]}]
}

# Why a draw gives no figures that can be used, or "" when it gives them
proc draw_miss {draw names} {
    set figures [dict get $draw figures]
    if {[dict get $draw transient]} {
        if {[dict size $figures]} {
            return "its operating point came from a transient (run.log: Transient op started), so its figures are not used"
        }
        set reason "its operating point came from a transient (run.log: Transient op started)"
        if {[dict get $draw note] ne ""} {
            append reason " and the bench printed \"note: [dict get $draw note]\""
        }
        return $reason
    }
    set missing [lmap name $names {expr {[dict exists $figures $name] ? [continue] : $name}}]
    if {![llength $missing]} {
        return ""
    }
    if {[dict get $draw error] ne ""} {
        return "no figure, the last error in run.log is \"[dict get $draw error]\""
    }
    if {[dict get $draw note] ne ""} {
        return "no figure, the bench printed \"note: [dict get $draw note]\""
    }
    if {[dict size $figures]} {
        return "run.log lacks [join $missing {, }]"
    }
    return "no figure, and run.log holds no error"
}

proc mismatch_bench {run rows held} {
    set bench [dict get $run bench]
    set corner [dict get $run corner]
    set draws [load_draws $run]
    set nominal [expr {[dict exists $run sets ""] ? [dict get $run sets ""] : {}}]
    set names [dict keys $nominal]
    if {![llength $names]} {
        foreach draw $draws {
            foreach name [dict keys [dict get $draw figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    set judged {}
    set problems {}
    foreach row [draw_rows $rows $bench $corner] {
        if {[dict get $row figure] in $names} {
            lappend judged $row
        } else {
            lappend problems "$bench: row [dict get $row name] has no figure [dict get $row figure] in the run."
        }
    }

    # draws, and the rows that each misses
    set table "| Draw | Seed | [join $names { | }] | Rows missed |\n"
    append table "|---|---|[string repeat ---| [llength $names]]---|\n"
    set good {}
    set misses {}
    foreach draw $draws {
        set number [dict get $draw number]
        set reason [draw_miss $draw $names]
        set cells [lmap name $names {
            expr {[dict exists $draw figures $name] ? [number [dict get $draw figures $name]] : "none"}
        }]
        if {$reason ne ""} {
            lappend misses "Draw $number (seed [dict get $draw seed]): $reason."
            append table "| $number | [dict get $draw seed] | [join $cells { | }] | miss |\n"
            continue
        }
        lappend good $draw
        set missed {}
        foreach row $judged {
            set value [dict get $draw figures [dict get $row figure]]
            if {![row_met $row $value]} {
                lappend missed [dict get $row name]
                lappend problems "$bench draw $number misses row [dict get $row name]: [number $value] ([limit_text $row])."
            }
        }
        append table "| $number | [dict get $draw seed] | [join $cells { | }] | [expr {[llength $missed] ? [join $missed {, }] : "none"}] |\n"
    }

    # the worst draw for each row
    set worst "| Row | Limit | Under mismatch in the sign-off | Nominal | Worst draw | Draw | Draws outside |\n"
    append worst "|---|---|---|---|---|---|---|\n"
    foreach row $judged {
        set figure [dict get $row figure]
        set pick ""
        set outside 0
        foreach draw $good {
            set value [dict get $draw figures $figure]
            if {![row_met $row $value]} {
                incr outside
            }
            set lower [expr {[dict get $row min] ne "" && [dict get $row max] eq ""}]
            if {$pick eq "" || ($lower ? $value < [lindex $pick 0] : $value > [lindex $pick 0])} {
                set pick [list $value [dict get $draw number]]
            }
        }
        set mode [expr {[dict get $row samples] ? "yes, [dict get $row samples] draws" : "no, nominal only"}]
        set at_nominal [expr {[dict exists $nominal $figure] ? [number [dict get $nominal $figure]] : "none"}]
        if {$pick eq ""} {
            append worst "| [dict get $row name] | [limit_text $row] | $mode | $at_nominal | none | none | none |\n"
        } else {
            append worst "| [dict get $row name] | [limit_text $row] | $mode | $at_nominal | [number [lindex $pick 0]] | [lindex $pick 1] | $outside |\n"
        }
    }

    lassign [row_table [list $run] $held] signoff_rows found
    lappend problems {*}[lmap problem $found {string cat "$bench: " $problem}]
    foreach miss $misses {
        lappend problems "$bench: $miss"
    }

    set count [llength $draws]
    set text "### $bench\n\n"
    append text "[llength $good] of $count draws found their operating point and printed their figures, on the [netlist_word $run]. "
    switch [llength $misses] {
        0 {append text "No draw is a miss.\n\n"}
        1 {append text "One draw is a miss.\n\n"}
        default {append text "[llength $misses] draws are misses.\n\n"}
    }
    if {[llength $judged]} {
        append text "Rows on the figures of the draws, with the worst draw of each:\n\n$worst\n"
    }
    append text "Every draw:\n\n$table\n"
    if {[llength $misses]} {
        append text "Misses:\n\n[problem_list $misses]\n"
    }
    append text "Rows judged by signoff in the same run, at the nominal point and over the draws:\n\n$signoff_rows"
    return [list $text $problems]
}

lassign $argv mode folder document
if {$mode ni {crossings sensitivity currents supply mismatch} || $folder eq ""} {
    fail "usage: tclsh scripts/record.tcl crossings|sensitivity|currents|supply FOLDER, or mismatch FOLDER DOCUMENT"
}
set held [held_corners]

switch $mode {
    crossings {
        set runs [load_runs $folder]
        puts "# Limba at the crossings of its ranges\n"
        puts "The locked corners pair slow transistors with low supply and fast ones with high supply, and resistors and capacitors with the transistors. The crossings pull these apart (see the configuration tb/crossings.toml), and we run each block's shortest bench there once before the corners count as closed, with the gain step's benches (sparam_low, mode, and loop for step_bias) among them. The start-up is also run with a 1 ms supply ramp at the four locked corners.\n"
        puts "Generated by scripts/record.tcl from the logs of \`make crossings\` in $folder. Do not edit by hand. Each run is one \`signoff sim\` of one bench at one corner, with no mismatch samples, and the last column says which netlist it simulated.\n"
        set problems {}
        foreach bench {sparam sparam_low noise compression function mode loop currents startup} {
            set bench_runs [select $runs bench $bench]
            if {![llength $bench_runs]} {
                lappend problems "The $bench bench was not run."
                continue
            }
            set configs [lsort -unique [lmap run $bench_runs {dict get $run config}]]
            puts "## $bench\n"
            puts "Configuration [join $configs { and }].\n"
            puts [figure_table $bench_runs]
            lassign [row_table $bench_runs $held] table found
            puts "Rows judged:\n"
            puts $table
            lappend problems {*}$found
        }
        puts "## Gain step\n"
        puts "In low gain step_bias drives sg, the low rail of the shunts' gate drivers, so that its replica (one finger of Mso2) has the resistance of its rppd reference. While the loop holds the replica, the shunts' resistance follows that rppd and not the supply or the devices. A loop that has run out of range leaves the shunts with whatever drive sg then gives them. At its floor sg sits a few mV over vss and the shunts have about the on-resistance of a gate at vss. At its top sg cannot rise far enough, and the shunts stay stronger than the reference asks. The step comes from the mode bench and its shape across the band from sparam_low. sg is read at the end of the mode bench's window, and the loop's DC gain comes from the loop bench at the same crossing. We count a loop as holding the replica when that gain is $held_db dB or more.\n"
        puts [step_table $runs]
        puts "## Failures and missed rows\n"
        puts -nonewline [problem_list $problems]
        puts "\n## Runs\n"
        puts [run_list [lsort -command by_corner $runs]]
    }
    sensitivity {
        puts "# Limba with the chip around it\n"
        puts "The sign-off keeps the specification's coil and ports. Here we repeat the S-parameter and noise benches at the four locked corners with what a chip adds around the amplifier: a winding capacitance on every coil (ind_q10 with f_sr = 25 GHz, Q still peaking at 10), 100 fF of pad and ESD capacitance on rfin, and both together. Two variants add an input network, a 0.25 nH coil (ind_q10) between the pad and rfin, which makes the pad and the amplifier's input into a 50 ohm low-pass section. The last two carry the kit's ESD diodes (diodevdd_2kv and diodevss_2kv, 54 fF at the pad's bias) with 96 fF of pad, so 150 fF in all, first alone and then with the matched section that 150 fF asks for, 0.375 nH between the pad and rfin (50 ohm squared times 150 fF). The variants are copies of design/lna.spice and of the two decks under $folder, made by scripts/variant.tcl, each with its own configuration there.\n"
        puts "Generated by scripts/record.tcl from the logs of \`make sensitivity\` in $folder. Do not edit by hand. Each run is one \`signoff sim\` of one bench at one corner, with no mismatch samples, and the last column of each table says which netlist it simulated, as read from the cells that signoff wrote for the run.\n"
        set problems {}
        foreach variant {specified winding pad both network network_winding esd esd_network} title {
            "Specified coil and ports (signoff/lna.toml)"
            "Winding capacitance, f_sr = 25 GHz on every coil"
            "100 fF on rfin"
            "Winding capacitance and 100 fF on rfin"
            "100 fF pad with 0.25 nH between pad and rfin"
            "Winding capacitance, and the pad with 0.25 nH between pad and rfin"
            "ESD diodes and pad, 150 fF on rfin"
            "ESD diodes and pad with 0.375 nH between pad and rfin"} {
            set runs [load_runs [file join $folder $variant]]
            puts "## $title\n"
            foreach bench {coil_q sparam noise} {
                set bench_runs [select $runs bench $bench]
                if {![llength $bench_runs]} {
                    continue
                }
                set configs [lsort -unique [lmap run $bench_runs {dict get $run config}]]
                puts "$bench, configuration [join $configs { and }]:\n"
                puts [figure_table $bench_runs]
                lassign [row_table $bench_runs $held] table found
                if {[llength [dict get [lindex $bench_runs 0] rows]]} {
                    puts "Rows judged:\n"
                    puts $table
                }
                foreach problem $found {
                    lappend problems "$title: $problem"
                }
            }
        }
        puts "## Failures and missed rows\n"
        puts -nonewline [problem_list $problems]
    }
    currents {
        set runs [select [load_runs $folder] bench currents]
        set typical [select $runs corner typical]
        if {[llength $typical] != 1 || ![dict exists [lindex $typical 0] figures gm_m1_ms]} {
            fail "no currents run with M1's gm at typical in $folder"
        }
        set gm_typical [dict get [lindex $typical 0] figures gm_m1_ms]
        puts "# Stage currents\n"
        puts "Every stage copies a one-finger replica that bias_ref feeds, 20 to 1 by fingers. M1's replica and the follower's carry an rppd source resistor that stands for the DC resistance of Ls and of Lf, so the mirror sees the same drop as the stage. The table gives each stage's current, read from the DC drop across its coil, against its replica's current from bias_ref, and M1's transconductance from its device probe, at the four locked corners and the eight crossings. The ratio rows ratio_m1 and ratio_sf hold M1 and the follower within 5% of 20. M2 has no source resistor and is given for reference.\n"
        puts "Generated by scripts/record.tcl from the logs of \`make currents\` in $folder (the currents bench, configurations signoff/lna.toml and tb/crossings.toml). Do not edit by hand.\n"
        puts "| Corner | M1 (mA) | M1 replica (mA) | M1 ratio | M2 (mA) | M2 ratio | Follower (mA) | Follower ratio | M1 gm (mS) | gm / typical | Supply (mA) | Netlist |"
        puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
        set problems {}
        foreach run $runs {
            set figures [dict get $run figures]
            set cells {}
            foreach name {i_m1_ma i_mr1_ma ratio_m1 i_m2_ma ratio_m2 i_sf_ma ratio_sf gm_m1_ms} {
                if {[dict exists $figures $name]} {
                lappend cells [number [dict get $figures $name]]
            } else {
                lappend cells none
            }
            }
            if {[dict exists $figures gm_m1_ms]} {
                lappend cells [format %.3f [expr {double([dict get $figures gm_m1_ms])/$gm_typical}]]
            } else {
                lappend cells none
            }
            if {[dict exists $figures idd_ma]} {
                lappend cells [number [dict get $figures idd_ma]]
            } else {
                lappend cells none
            }
            puts "| [dict get $run corner] | [join $cells { | }] | [netlist_word $run] |"
            lassign [row_table [list $run] $held] table found
            lappend problems {*}$found
        }
        puts "\n## Failures and missed rows\n"
        puts -nonewline [problem_list $problems]
    }
    supply {
        set runs [select [load_runs $folder] bench supply]
        puts "# Supply rejection\n"
        puts "L2 and Ld return to vdd, which at RF is held only by supply_decap behind its damping resistor, so ripple on the supply reaches rfout through the load coils. The supply bench (tb/supply.spice) puts a 1 V AC source in series with the supply at the vdd pad, behind the 1 nH and 0.1 ohm bond, and gives the gain from the pad to rfout from 3.1 to 10.6 GHz at high gain, with rfin and rfout terminated in 50 ohm and 100 fF on rfout. The gain from the on-chip vdd is given for reference. A negative figure means that the ripple is attenuated.\n"
        puts "Generated by scripts/record.tcl from the logs of \`make supply\` in $folder. Do not edit by hand. Each run is one \`signoff sim\` of the supply bench at one corner, with no mismatch samples, and the last column says which netlist it simulated.\n"
        puts "| Corner | Worst from the pad (dB) | At (GHz) | 3.1 GHz (dB) | 6 GHz (dB) | 10.6 GHz (dB) | Worst from the on-chip vdd (dB) | Netlist |"
        puts "|---|---|---|---|---|---|---|---|"
        set problems {}
        set worst {}
        foreach run $runs {
            set figures [dict get $run figures]
            set cells {}
            foreach name {psr_max_db psr_max_ghz psr_3g1_db psr_6g_db psr_10g6_db chip_max_db} {
                if {[dict exists $figures $name]} {
                    lappend cells [number [dict get $figures $name]]
                } else {
                    lappend cells none
                }
            }
            puts "| [dict get $run corner] | [join $cells { | }] | [netlist_word $run] |"
            if {[dict get $run netlist] eq ""} {
                lappend problems "The run at [dict get $run corner] left no cells.spice and was not given --schematic, so its netlist is not known ([dict get $run log])."
            }
            if {![dict exists $figures psr_max_db] || ![dict exists $figures psr_max_ghz]} {
                lappend problems "The run at [dict get $run corner] printed no figure ([dict get $run log])."
            } elseif {$worst eq "" || [dict get $figures psr_max_db] > [lindex $worst 0]} {
                set worst [list [dict get $figures psr_max_db] [dict get $figures psr_max_ghz] [dict get $run corner]]
            }
        }
        foreach corner {typical slow_cold slow_hot fast_cold} {
            if {![llength [select $runs corner $corner]]} {
                lappend problems "The supply bench was not run at $corner."
            }
        }
        if {$worst ne ""} {
            lassign $worst value frequency corner
            puts "\nOver the corners the highest gain from the pad is [number $value] dB at [number $frequency] GHz, at $corner."
        }
        puts "\n## Failures\n"
        if {[llength $problems]} {
            puts -nonewline [problem_list $problems]
        } else {
            puts "None. Every corner was run and printed its figures."
        }
        puts "\n## Runs\n"
        puts [run_list $runs]
    }
    mismatch {
        set runs [load_runs $folder]
        set rows [spec_rows]
        set samples [lsort -unique [lmap run $runs {
            expr {[regexp { --samples (\d+)} [dict get $run command] -> count] ? $count : "no"}
        }]]
        set text "## Draws at slow_cold\n\n"
        append text "At slow_cold the amplifier's operating point is the hardest for ngspice to find, and a failed one falls back to a transient whose end is taken as the operating point. We run $samples mismatch draws of the compression bench and of the sparam_low bench there and list every draw. A draw that printed no figure, or whose operating point came from a transient, is a miss and is listed with the reason from its log. The rows on a bench's figures are applied to every draw, and each table says which of them the sign-off holds under mismatch and which at the nominal point only.\n\n"
        append text "This part is generated by scripts/record.tcl from the logs of \`make mismatch\` in $folder.\n\n"
        append text "### Draws and seeds\n\n"
        append text "signoff runs draw n of a bench in the folder CORNER_sample_n of its run, on the kit's mismatch libraries (mos_ss_mismatch at slow_cold) with \`.option seed=n\`. With \`--seed S\` the draws are numbered 10000 S + n instead. The seed column below is read from each draw's run.sp. Draw n comes out the same in any run that asks for n draws or more, so \`signoff sim signoff/lna.toml compression --corner slow_cold --samples n\` reruns it (signoff takes no fewer than 2). A single draw can also be rerun in its own folder with the run's spice/.spiceinit, for example:\n\n"
        append text "    cd $folder/compression.slow_cold.run/spec/compression/slow_cold_sample_17\n"
        append text "    HOME=../../../spice ngspice -b run.sp\n\n"
        set problems {}
        foreach bench {compression sparam_low} {
            set bench_runs [select $runs bench $bench]
            if {![llength $bench_runs]} {
                lappend problems "The $bench bench was not run."
                continue
            }
            foreach run $bench_runs {
                lassign [mismatch_bench $run $rows $held] section found
                append text "$section\n"
                lappend problems {*}$found
            }
        }
        append text "### Misses and missed rows\n\n[problem_list $problems]\n"
        append text "### Runs\n\n[run_list $runs]\n"

        # the document keeps its own text around the generated part
        if {$document eq "" || ![file exists $document]} {
            fail "mismatch needs the document to write into"
        }
        set old [read_file $document]
        set begin "<!-- draws: generated by scripts/record.tcl (make mismatch), do not edit -->"
        set finish "<!-- end of draws -->"
        set first [string first $begin $old]
        set last [string first $finish $old]
        if {$first < 0 || $last < $first} {
            fail "$document has no generated part between '$begin' and '$finish'"
        }
        puts -nonewline "[string range $old 0 [expr {$first + [string length $begin] - 1}]]\n$text[string range $old $last end]"
    }
}
