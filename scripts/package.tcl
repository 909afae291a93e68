# The product's package, the test chip, and the largest inductance between the IP's vss
# and the board that keeps Rollett K above 1 on the test chip
# usage: tclsh scripts/package.tcl FOLDER [-steps N] [-upper PH] [-sim COMMAND] [signoff sim options] > doc/package.md

set corners {typical slow_cold slow_hot fast_cold}
set modes {high low}
source [file join [file dirname [file normalize [info script]]] netlists.tcl]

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
    fail "usage: tclsh scripts/package.tcl FOLDER \[-steps N\] \[-upper PH\] \[-sim COMMAND\] \[signoff sim options\]"
}
set steps 5
set upper_ph 160.0
set sim {signoff sim}
set options {}
for {set index 1} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -steps { set steps [lindex $argv [incr index]] }
        -upper { set upper_ph [lindex $argv [incr index]] }
        -sim { set sim [lindex $argv [incr index]] }
        default { lappend options $argument }
    }
}
if {![string is integer -strict $steps] || $steps < 1 || $steps > 12} {
    fail "-steps wants a count from 1 to 12, got '$steps'"
}
if {![string is double -strict $upper_ph] || $upper_ph <= 0} {
    fail "-upper wants an inductance in pH above 0, got '$upper_ph'"
}
set upper_ph [expr {double($upper_ph)}]
file mkdir $folder

# One run of the package bench at every corner. settings are the bench's
# parameters as NAME=VALUE, empty for the bench as CI runs it. The netlist is
# read from the cells that the run itself was given.
proc run_bench {settings} {
    global folder sim options corners modes
    set out [file join $folder run[incr ::run_count]]
    set command [list {*}$sim signoff/lna.toml package --corner [join $corners ,] --samples 0]
    foreach setting $settings {
        lappend command --at $setting
    }
    lappend command --out $out {*}$options
    catch {exec {*}$command 2>@1} log
    set channel [open $out.log w]
    puts $channel "command: [join $command]\n$log"
    close $channel

    set figures [dict create]
    set rows {}
    foreach line [split $log \n] {
        if {[regexp {^package (\S+)(?: \S+=\S+)*: (.*)$} $line -> corner list]} {
            if {$corner ni $corners} {
                fail "$out.log: unknown corner $corner"
            }
            foreach item [split $list ,] {
                if {![regexp {^\s*(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} $item -> name value]} {
                    fail "$out.log: garbled figure '$item'"
                }
                dict set figures $corner $name $value
            }
        } elseif {[regexp {^row (\S+), (met|missed|not measured)\M[^:]*: (.*?)(?: at \S+(?: \S+=\S+)*)?(?:;.*)?$} $line -> row status text]} {
            lappend rows [list $row $status $text]
        }
    }

    # a drawn cell is extracted when its block in cells.spice says so
    set netlist ""
    foreach path [glob -nocomplain [file join $out spec package * cells.spice]] {
        set word [cells_netlist [read_file $path]]
        if {$netlist ne "" && $netlist ne $word} {
            fail "$out: runs on different netlists"
        }
        set netlist $word
    }

    return [dict create figures $figures rows $rows netlist $netlist \
        command [join $command] log $out.log index $::run_count]
}

# One step of the search on the test chip, with port 1 returning on the board and l_vss in pH.
# k_ok and s11_ok hold over every corner and both modes, and a corner and mode
# without a figure counts against both.
proc evaluate {value_ph} {
    global corners modes runs
    foreach run $runs {
        if {[dict get $run value] == $value_ph} {
            return $run
        }
    }
    set run [run_bench [list product=0 port1_board=1 l_vss=[format %gp $value_ph]]]
    set figures [dict get $run figures]
    set k_ok 1
    set s11_ok 1
    set k_worst {}
    set s11_worst {}
    set missing {}
    foreach corner $corners {
        foreach mode $modes {
            if {![dict exists $figures $corner k_min_$mode]
                    || ![dict exists $figures $corner s11_max_db_$mode]} {
                lappend missing "$corner $mode"
                set k_ok 0
                set s11_ok 0
                continue
            }
            set k [dict get $figures $corner k_min_$mode]
            set s11 [dict get $figures $corner s11_max_db_$mode]
            if {$k <= 1} {
                set k_ok 0
            }
            if {$s11 > -8} {
                set s11_ok 0
            }
            if {$k_worst eq "" || $k < [lindex $k_worst 0]} {
                set k_worst [list $k $corner $mode]
            }
            if {$s11_worst eq "" || $s11 > [lindex $s11_worst 0]} {
                set s11_worst [list $s11 $corner $mode]
            }
        }
    }
    dict set run value $value_ph
    dict set run k_ok $k_ok
    dict set run s11_ok $s11_ok
    dict set run k_worst $k_worst
    dict set run s11_worst $s11_worst
    dict set run missing $missing
    lappend runs $run
    return $run
}

proc picohenry {value} {
    return [format "%.4g pH" $value]
}

proc number {value} {
    return [format %.4g $value]
}

proc by_value {a b} {
    return [expr {[dict get $a value] < [dict get $b value] ? -1 : [dict get $a value] > [dict get $b value]}]
}

# Bisection on one test (k_ok or s11_ok) from both ends, reusing the runs that
# are already there, until the interval is upper/2^steps wide.
proc search {test} {
    global runs upper_ph steps
    set width [expr {$upper_ph / (2 ** $steps)}]
    if {[dict get [evaluate 0.0] $test] == 0} {
        return [list "" 0.0 "missed already at 0 pH"]
    }
    if {[dict get [evaluate $upper_ph] $test]} {
        return [list $upper_ph "" "met over the whole search, so at least [picohenry $upper_ph]"]
    }
    set low 0.0
    set high $upper_ph
    foreach run [lsort -command by_value $runs] {
        if {[dict get $run value] > $low && [dict get $run value] < $high} {
            if {[dict get $run $test]} {
                set low [dict get $run value]
            } else {
                set high [dict get $run value]
            }
        }
    }
    while {$high - $low > $width * 1.0001} {
        set middle [expr {($low + $high)/2}]
        if {[dict get [evaluate $middle] $test]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high "met up to [picohenry $low], missed at [picohenry $high]"]
}

# the product as CI runs it, the test chip, then K, then S11 on the runs that K left
set run_count 0
set product [run_bench {}]
set test_chip [run_bench {product=0}]
set runs {}
lassign [search k_ok] k_low k_high k_result
lassign [search s11_ok] s11_low s11_high s11_result

set netlists [lsort -unique [lmap run [list $product $test_chip {*}$runs] {dict get $run netlist}]]
if {[llength $netlists] != 1 || [lindex $netlists 0] eq ""} {
    fail "the runs name no single netlist ([join $netlists {, }])"
}
set netlist [lindex $netlists 0]
set runs [lsort -command by_value $runs]

# Each corner and mode between its last run above K = 1 and its first below,
# with the crossing read on a straight line between the two.
proc crossing {corner mode} {
    global runs
    set below ""
    set above ""
    foreach run $runs {
        if {![dict exists $run figures $corner k_min_$mode]} {
            continue
        }
        set k [dict get $run figures $corner k_min_$mode]
        if {$k > 1} {
            if {$above eq ""} {
                set below [list [dict get $run value] $k]
            }
        } elseif {$above eq ""} {
            set above [list [dict get $run value] $k]
        }
    }
    if {$above eq ""} {
        return [list "at least [picohenry [lindex $below 0]]" "" ""]
    }
    if {$below eq ""} {
        return [list "under [picohenry [lindex $above 0]]" "" ""]
    }
    lassign $below value_low k_low
    lassign $above value_high k_high
    set estimate [expr {$value_low + ($k_low - 1)*($value_high - $value_low)/($k_low - $k_high)}]
    return [list [picohenry $value_low] [picohenry $value_high] [picohenry $estimate]]
}

# One table of a run's figures at every corner, a column for each name and mode
proc figure_table {run names headings} {
    global corners modes
    set header "| Corner |"
    foreach heading $headings {
        foreach mode $modes {
            append header " $heading, $mode gain |"
        }
    }
    puts $header
    puts "|---|[string repeat ---| [expr {[llength $names] * [llength $modes]}]]"
    foreach corner $corners {
        set cells {}
        foreach name $names {
            foreach mode $modes {
                if {[dict exists $run figures $corner ${name}_$mode]} {
                    lappend cells [number [dict get $run figures $corner ${name}_$mode]]
                } else {
                    lappend cells none
                }
            }
        }
        puts "| $corner | [join $cells { | }] |"
    }
    puts ""
}

proc row_table {run} {
    if {[llength [dict get $run rows]]} {
        puts "| Row | Status | Worst over the corners |"
        puts "|---|---|---|"
        foreach row [dict get $run rows] {
            lassign $row name status text
            puts "| $name | $status | $text |"
        }
        puts ""
    } else {
        puts "The run judged no row, so the bench printed too little to judge.\n"
    }
}

# record
puts "# Limba in a package\n"
puts "The specification's benches tie vss to an ideal ground. In a package the IP's vss reaches the board through its bond (0.3 nH and 0.1 ohm here), and a common-gate input is sensitive to any inductance between its gate's AC ground (vss) and the ground that the input signal returns to. The supply comes through 1 nH and 0.1 ohm from the board. The package bench (tb/package.spice) measures Rollett K and abs(Delta) from 0.1 to 30 GHz and S11 and S21 from 3.1 to 10.6 GHz at high gain (lo at 0) and at low gain (lo at vdd), and in the product it adds NF from .noise across the band, with a noiseless 50 ohm at each port and T0 = 290 K as in the noise bench.\n"
puts "Generated by scripts/package.tcl from the runs of \`make package\` in $folder. Do not edit by hand. Every run simulated the $netlist, as read from the cells.spice that signoff wrote for the run, at the four corners with no mismatch samples. The commands are listed at the end in the order they ran.\n"

puts "## The product\n"
puts "In the product rfout drives the mixer on the same die, so port 2 and its 100 fF sit on the IP's vss, and only port 1 returns through the package to the board. The ground bond is then in series with the common-gate input. The recommended input network sits between port 1 and rfin: the pad (96 fF) and the kit's 2 kV ESD diodes (diodevdd_2kv and diodevss_2kv, 54 fF at the pad's bias), 150 fF in all and no coil. With the ground bond this forms a low-pass section close to 50 ohm. This is the bench as CI runs it ([file rootname [dict get $product log]]). The project's package rows judge K and abs(Delta) in both modes, S11 in both modes and S21 in high gain, and NF is printed only.\n"
figure_table $product {k_min delta_max s11_max_db s21_min_db nf_max_db} {K abs(Delta) "S11 (dB)" "S21 (dB)" "NF (dB)"}
row_table $product

puts "## The test chip\n"
puts "On a test chip both ports sit on the board, and rfin's ground pads are tied to vss on the die, so port 1 returns on the IP's vss and drives rfin with no pad (product = 0, [file rootname [dict get $test_chip log]]). No row judges this case.\n"
figure_table $test_chip {k_min delta_max s11_max_db s21_min_db} {K abs(Delta) "S11 (dB)" "S21 (dB)"}

puts "## Inductance between vss and the board on the test chip\n"
puts "When rfin's source returns on the board together with the output port, the inductance between the IP's vss and the board (l_vss) sits in the loop of both ports and feeds the output current back into M1's source-to-gate voltage. This is the case that limits a package in which rfin's ground pads cannot be tied to vss. The search runs the test chip (product = 0) with port1_board = 1, which moves port 1's return from the IP's vss to the board, and sweeps l_vss by bisection from 0 to [picohenry $upper_ph] until the interval is [picohenry [expr {$upper_ph / (2 ** $steps)}]] wide. A step holds when K stays above 1 at every corner in both modes. The S11 search then reuses those runs and halves its own interval to the same width, holding S11 at -8 dB or less at every corner in both modes. r_vss stays at 0.1 ohm.\n"
puts "| Test | Result |"
puts "|---|---|"
puts "| K above 1 | $k_result |"
puts "| S11 at most -8 dB | $s11_result |"
puts ""
puts "Each corner and mode on its own, between its last run with K above 1 and its first without, and the crossing of K = 1 read on a straight line in K between those two runs:\n"
puts "| Corner | Mode | K above 1 up to | K below 1 at | Crossing, estimated |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    foreach mode $modes {
        lassign [crossing $corner $mode] held lost estimate
        puts "| $corner | $mode gain | $held | [expr {$lost eq "" ? "-" : $lost}] | [expr {$estimate eq "" ? "-" : $estimate}] |"
    }
}
puts ""
puts "| l_vss | Least K | At | K above 1 | Highest S11 (dB) | At | S11 at most -8 dB |"
puts "|---|---|---|---|---|---|---|"
foreach run $runs {
    set cells {}
    foreach name {k_worst s11_worst} test {k_ok s11_ok} {
        set worst [dict get $run $name]
        if {$worst eq ""} {
            lappend cells none none
        } else {
            lappend cells [number [lindex $worst 0]] "[lindex $worst 1], [lindex $worst 2] gain"
        }
        set verdict [expr {[dict get $run $test] ? "yes" : "no"}]
        if {[llength [dict get $run missing]]} {
            append verdict " (no figure at [join [dict get $run missing] {, }])"
        }
        lappend cells $verdict
    }
    puts "| [picohenry [dict get $run value]] | [join $cells { | }] |"
}

puts "\n## Runs\n"
set order [lsort -integer -index 1 [lmap run [list $product $test_chip {*}$runs] {list [dict get $run command] [dict get $run index]}]]
foreach entry $order {
    puts "    [lindex $entry 0]"
}
