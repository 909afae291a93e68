# Input 1 dB compression record from the p1db bench's runs at high and low gain
# usage: tclsh scripts/p1db.tcl HIGH_FOLDER LOW_FOLDER... > doc/p1db.md

source [file join [file dirname [file normalize [info script]]] netlists.tcl]

set corners {typical slow_cold slow_hot fast_cold}
set low_aim -10.0

proc fail {message} {
    puts stderr "p1db: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/p1db.tcl HIGH_FOLDER LOW_FOLDER..."
}
set high_folder [lindex $argv 0]
set low_folders [lrange $argv 1 end]

# A corner's run folder is named after the corner, with the bench's settings
# appended when the run was given any (typical_first_dbm_-14.0_lo_high_1.0).
proc corner_folder {folder corner} {
    if {[file isdirectory [file join $folder $corner]]} {
        return [file join $folder $corner]
    }
    set found [glob -nocomplain -types d -directory $folder ${corner}_*]
    if {[llength $found] > 1} {
        fail "$folder holds more than one run at $corner"
    }
    return [lindex $found 0]
}

# one corner's figures and the netlist from the cells that signoff wrote for it
proc read_corner {folder corner} {
    set path [corner_folder $folder $corner]
    if {$path eq "" || ![file exists [file join $path run.log]]} {
        return ""
    }
    set log [read_file [file join $path run.log]]
    if {![regexp -line {^p1db_dbm = (\S+)$} $log -> p1db]
            || ![regexp -line {^gain_ac_db = (\S+)$} $log -> gain]
            || ![string is double -strict $p1db] || ![string is double -strict $gain]} {
        fail "$path/run.log holds no P1dB figure"
    }
    set levels [regexp -all -inline -line \
        {^level (\S+) dBm: gain (\S+) dB, compression (\S+) dB$} $log]
    if {[llength $levels] == 0} {
        fail "$path/run.log holds no level lines"
    }
    set curve [dict create]
    foreach {line level level_gain drop} $levels {
        if {![string is double -strict $level] || ![string is double -strict $level_gain]
                || ![string is double -strict $drop]} {
            fail "garbled level line in $path/run.log: $line"
        }
        dict set curve $level [list $level_gain $drop]
    }

    if {![file exists [file join $path cells.spice]]} {
        fail "$path has no cells.spice, so its netlist is not known"
    }
    set netlist [cells_netlist [read_file [file join $path cells.spice]]]
    return [dict create p1db $p1db gain $gain curve $curve netlist $netlist]
}

set high [dict create]
set low [dict create]
foreach corner $corners {
    set figures [read_corner $high_folder $corner]
    if {$figures eq ""} {
        fail "no high-gain run at $corner in $high_folder"
    }
    dict set high $corner $figures
    foreach folder $low_folders {
        set figures [read_corner $folder $corner]
        if {$figures eq ""} {
            continue
        }
        if {[dict exists $low $corner]} {
            fail "more than one low-gain run at $corner"
        }
        dict set low $corner $figures
    }
}
if {![dict size $low]} {
    fail "no low-gain run in [join $low_folders {, }]"
}

set netlists [lsort -unique [lmap {corner figures} [list {*}$high {*}$low] {dict get $figures netlist}]]
if {[llength $netlists] != 1} {
    fail "the runs simulated different netlists ([join $netlists {, }])"
}
set netlist [lindex $netlists 0]

proc first_level {figures} {
    return [lindex [lsort -real [dict keys [dict get $figures curve]]] 0]
}

proc curve_table {runs} {
    set columns [dict keys $runs]
    set levels {}
    dict for {corner figures} $runs {
        lappend levels {*}[dict keys [dict get $figures curve]]
    }
    set text "| Input (dBm) | [join $columns { | }] |\n|---|[string repeat ---| [llength $columns]]\n"
    foreach level [lsort -real -unique $levels] {
        set cells {}
        foreach corner $columns {
            if {[dict exists $runs $corner curve $level]} {
                lappend cells [format %.2f [lindex [dict get $runs $corner curve $level] 0]]
            } else {
                lappend cells ""
            }
        }
        append text "| $level | [join $cells { | }] |\n"
    }
    return $text
}

# record
puts "# Input 1 dB compression point at 6 GHz\n"
puts "The p1db bench (tb/p1db.spice) drives rfin from 50 ohm with a 6 GHz tone and raises the available power 1 dB a step, one transient of 48 settling cycles and 12 kept cycles each, until the gain (2 v(rfout)/EMF) has fallen 1 dB below the small-signal gain of the same corner. Each level takes over a minute on the extracted core, so the sweeps start a few dB under compression (the compression at the specification's -21 dBm is the compression bench's row). The P1dB is read on a straight line in dB between the last level under 1 dB of compression and the first level at or over it. lo is driven through 1 kohm, at 0 for high gain and at vdd (lo_high = 1) for low gain, where the first level is higher because the gain is lower.\n"
puts "Generated by scripts/p1db.tcl from the runs of \`make p1db\` in $high_folder (high gain) and [join $low_folders { and }] (low gain). Do not edit by hand. Every run simulated the $netlist, as read from the cells.spice that signoff wrote for the run.\n"

puts "## High gain\n"
puts "| Corner | Input P1dB (dBm) | Small-signal gain (dB) |"
puts "|---|---|---|"
foreach corner $corners {
    set figures [dict get $high $corner]
    puts [format "| %s | %.2f | %.2f |" $corner [dict get $figures p1db] [dict get $figures gain]]
}
puts ""
puts "Gain (dB) at each input level:\n"
puts [curve_table $high]

puts "## Low gain\n"
set worst ""
set rows {}
foreach corner $corners {
    if {![dict exists $low $corner]} {
        lappend rows "| $corner | no result | | |"
        continue
    }
    set figures [dict get $low $corner]
    set p1db [dict get $figures p1db]
    set verdict [expr {$p1db >= $low_aim ? "met" : "missed"}]
    lappend rows [format "| %s | %.2f | %.2f | %s |" $corner $p1db [dict get $figures gain] $verdict]
    if {$worst eq "" || $p1db < [lindex $worst 0]} {
        set worst [list $p1db $corner]
    }
}
set missing {}
set short {}
foreach corner $corners {
    if {![dict exists $low $corner]} {
        lappend missing $corner
    } elseif {[dict get $low $corner p1db] < $low_aim} {
        lappend short $corner
    }
}
set aim [format %g $low_aim]
lassign $worst worst_value worst_corner
if {[llength $short]} {
    set sentence "We aim for an input P1dB of $aim dBm or better in low gain. The aim is missed at [join $short { and }], with [format %.2f $worst_value] dBm at $worst_corner the lowest"
} else {
    set sentence "We aim for an input P1dB of $aim dBm or better in low gain. The aim is met at every corner that was run, and the lowest is [format %.2f $worst_value] dBm at $worst_corner"
}
if {[llength $missing]} {
    append sentence ". The low-gain sweep has no result at [join $missing { and }], which was left out for time, so the aim is open there"
}
puts "$sentence.\n"
puts "| Corner | Input P1dB (dBm) | Small-signal gain (dB) | $aim dBm or better |"
puts "|---|---|---|---|"
puts [join $rows \n]
puts ""
puts "Gain (dB) at each input level:\n"
puts -nonewline [curve_table $low]
