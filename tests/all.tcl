# Runs every tests/*.test in its own tclsh and sums the results.
# Arguments go to tcltest, for example: tclsh tests/all.tcl -verbose "e msec"
# Tests listed in tests/misses.txt (name, then the reason) are run and
# reported but do not fail the run.

set here [file dirname [file normalize [info script]]]

# listed misses
set misses [dict create]
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set failed {}
set broken {}

foreach test_file [lsort [glob -directory $here *.test]] {
    set name [file tail $test_file]
    set counted 0
    set channel [open |[list [info nameofexecutable] $test_file {*}$argv 2>@1]]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+)(?: .*)? FAILED$} $line -> test]
                && $test ni $failed} {
            lappend failed $test
        }
        if {[regexp {Total\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> total passed skipped failures]} {
            dict incr totals Total $total
            dict incr totals Passed $passed
            dict incr totals Skipped $skipped
            dict incr totals Failed $failures
            set counted 1
        }
    }

    # a file that dies before its totals counts as broken
    if {[catch {close $channel}] || !$counted} {
        lappend broken $name
    }
}

puts ""
puts "all.tcl: Total [dict get $totals Total] Passed [dict get $totals Passed]\
    Skipped [dict get $totals Skipped] Failed [dict get $totals Failed]"

set unexpected {}
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "all.tcl: listed miss $test ([dict get $misses $test])"
    } else {
        lappend unexpected $test
    }
}
dict for {test reason} $misses {
    if {$test ni $failed} {
        puts "all.tcl: listed miss $test did not fail, remove it from misses.txt"
    }
}
foreach test $unexpected {
    puts "all.tcl: FAILED $test"
}
foreach name $broken {
    puts "all.tcl: BROKEN $name (no totals or a non-zero exit)"
}

exit [expr {[llength $unexpected] || [llength $broken] ? 1 : 0}]
