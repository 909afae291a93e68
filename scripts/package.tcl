# Largest inductance between rfin's ground and vss that keeps Rollett K above 1
# at the four locked corners in both gain modes, by bisection from 0 to 1 nH
# usage: tclsh scripts/package.tcl FOLDER [-steps N] [-sim COMMAND] [signoff sim options] > doc/package.md

set corners {typical slow_cold slow_hot fast_cold}
set drawn_cells {cg_stage cas_stage}
set upper_ph 1000.0

proc fail {message} {
    puts stderr "package: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# arguments
set folder [lindex $argv 0]
if {$folder eq "" || [string match -* $folder]} {
    fail "usage: tclsh scripts/package.tcl FOLDER \[-steps N\] \[-sim COMMAND\] \[signoff sim options\]"
}
set steps 6
set sim {signoff sim}
set options {}
for {set index 1} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -steps { set steps [lindex $argv [incr index]] }
        -sim { set sim [lindex $argv [incr index]] }
        default { lappend options $argument }
    }
}
if {![string is integer -strict $steps] || $steps < 1 || $steps > 12} {
    fail "-steps wants a count from 1 to 12, got '$steps'"
}
file mkdir $folder

# One run of the package bench at every corner with l_rfin_gnd in pH. Returns
# a dict with ok (K above 1 everywhere), worst (least K and where), figures
# (corner -> figures) and netlist, which is read from the cells the run simulated.
proc evaluate {value_ph} {
    global folder sim options corners drawn_cells runs
    set index [llength $runs]
    set out [file join $folder step$index]
    set command [list {*}$sim signoff/lna.toml package --corner [join $corners ,] \
        --samples 0 --at l_rfin_gnd=[format %gp $value_ph] --out $out {*}$options]
    catch {exec {*}$command 2>@1} log
    set channel [open $out.log w]
    puts $channel "command: [join $command]\n$log"
    close $channel

    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^package (\S+) l_rfin_gnd=\S+: (.*)$} $line -> corner list]} {
            continue
        }
        if {$corner ni $corners} {
            fail "$out.log: unknown corner $corner"
        }
        foreach item [split $list ,] {
            if {![regexp {^\s*(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} $item -> name value]} {
                fail "$out.log: garbled figure '$item'"
            }
            dict set figures $corner $name $value
        }
    }

    set ok 1
    set worst {}
    set missing {}
    foreach corner $corners {
        foreach mode {high low} {
            if {![dict exists $figures $corner k_min_$mode]} {
                lappend missing "$corner $mode"
                set ok 0
                continue
            }
            set k [dict get $figures $corner k_min_$mode]
            if {$k <= 1} {
                set ok 0
            }
            if {$worst eq "" || $k < [lindex $worst 0]} {
                set worst [list $k $corner $mode]
            }
        }
    }

    # a drawn cell is extracted when its block in cells.spice says so
    set netlist ""
    foreach path [glob -nocomplain [file join $out spec package * cells.spice]] {
        set text [read_file $path]
        set word "extracted core"
        foreach cell $drawn_cells {
            if {![regexp -line "^\\* $cell, extracted by " $text]} {
                set word schematic
            }
        }
        if {$netlist ne "" && $netlist ne $word} {
            fail "$out: runs on different netlists"
        }
        set netlist $word
    }

    set run [dict create value $value_ph ok $ok worst $worst missing $missing \
        figures $figures netlist $netlist command [join $command] log $out.log]
    lappend runs $run
    return $run
}

proc picohenry {value} {
    return [format "%.4g pH" $value]
}

# search: both ends first, then a fixed count of halvings
set runs {}
set top [evaluate $upper_ph]
set bottom [evaluate 0]
if {[dict get $top ok]} {
    set tolerated $upper_ph
    set result "met over the whole search, so the tolerated inductance is at least [picohenry $upper_ph]"
} elseif {![dict get $bottom ok]} {
    set tolerated ""
    set result "missed already at 0 pH"
} else {
    set low 0.0
    set high $upper_ph
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[dict get [evaluate $middle] ok]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set tolerated $low
    set result "met up to [picohenry $low], missed at [picohenry $high]"
}

set netlists [lsort -unique [lmap run $runs {dict get $run netlist}]]
if {[llength $netlists] != 1 || [lindex $netlists 0] eq ""} {
    fail "the runs name no single netlist ([join $netlists {, }])"
}
set netlist [lindex $netlists 0]

# the run that the record's corner table shows
set shown $bottom
foreach run $runs {
    if {$tolerated ne "" && [dict get $run value] == $tolerated} {
        set shown $run
    }
}

# rows as signoff judged them in the run at 0 pH, with its own netlist word
set rows {}
foreach line [split [read_file [dict get $bottom log]] \n] {
    if {[regexp {^row (\S+), (\S+)[^:]*: (.*?) at \S+ l_rfin_gnd=\S+(?:;.*)?$} $line -> row status text]} {
        lappend rows [list $row $status $text]
    }
}

proc number {value} {
    return [format %.4g $value]
}

# record
puts "# Limba in a package\n"
puts "The specification's benches tie vss to an ideal ground. In a package the IP's vss reaches the board through its bond (0.3 nH and 0.1 ohm in the package bench, tb/package.spice), and the supply comes through 1 nH and 0.1 ohm from the board. rfin's ground pads are tied to vss on the die, so the input port returns on the IP's vss, while the output port and its 100 fF sit on the board. The bench measures Rollett K and abs(Delta) from 0.1 to 30 GHz and S11 and S21 from 3.1 to 10.6 GHz at high gain (lo at 0) and at low gain (lo at vdd), and the project's own rows hold all but the low-gain S21, which is 10 to 16 dB below high gain by design.\n"
puts "Generated by scripts/package.tcl from the runs of \`make package\` in $folder. Do not edit by hand. Every run simulated the $netlist, as read from the cells that the run itself was given.\n"

puts "## Figures at the four corners\n"
puts "With rfin's ground pads tied straight to vss (l_rfin_gnd = 0):\n"
set names {k_min delta_max s11_max_db s21_min_db}
puts "| Corner | K, high gain | K, low gain | abs(Delta), high gain | abs(Delta), low gain | S11 (dB), high gain | S11 (dB), low gain | S21 (dB), high gain | S21 (dB), low gain |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set cells {}
    foreach name $names {
        foreach mode {high low} {
            if {[dict exists $bottom figures $corner ${name}_$mode]} {
                lappend cells [number [dict get $bottom figures $corner ${name}_$mode]]
            } else {
                lappend cells none
            }
        }
    }
    puts "| $corner | [join $cells { | }] |"
}
puts ""
if {[llength $rows]} {
    puts "| Row | Status | Worst over the corners |"
    puts "|---|---|---|"
    foreach row $rows {
        lassign $row name status text
        puts "| $name | $status | $text |"
    }
    puts ""
} else {
    puts "The run at 0 pH judged no row.\n"
}

puts "## Inductance between rfin's ground and vss\n"
puts "The search runs the bench at 1 nH and at 0, then halves the interval $steps times, keeping the half where K stays above 1 at every corner in both modes. Result: $result.\n"
set spread [lmap run $runs {lindex [dict get $run worst] 0}]
set spread [lsearch -all -inline -not $spread {}]
if {[llength $spread] == [llength $runs]
        && [tcl::mathfunc::max {*}$spread] - [tcl::mathfunc::min {*}$spread] < 1e-3 * [tcl::mathfunc::min {*}$spread]} {
    puts "The least K does not move with the inductance. With nothing else on rfin's ground pads, l_rfin_gnd is in series with port 1 alone, and a lossless element at one port leaves K unchanged, so the search can only bound it by its own upper end. The case that does set a limit is inductance between vss and a ground that the input shares with the output.\n"
}
puts "| l_rfin_gnd | Least K | At | K above 1 |"
puts "|---|---|---|---|"
proc by_value {a b} {
    return [expr {[dict get $a value] < [dict get $b value] ? -1 : [dict get $a value] > [dict get $b value]}]
}
foreach run [lsort -command by_value $runs] {
    set worst [dict get $run worst]
    if {$worst eq ""} {
        set cells [list none none]
    } else {
        set cells [list [number [lindex $worst 0]] "[lindex $worst 1], [lindex $worst 2] gain"]
    }
    set verdict [expr {[dict get $run ok] ? "yes" : "no"}]
    if {[llength [dict get $run missing]]} {
        append verdict " (no figure at [join [dict get $run missing] {, }])"
    }
    puts "| [picohenry [dict get $run value]] | [join $cells { | }] | $verdict |"
}

puts "\n## Runs\n"
foreach run $runs {
    puts "    [dict get $run command]"
}
