# Merges the parallel fingers of an extracted cell into one instance with m
#
# Usage: tclsh scripts/merge_fingers.tcl IN OUT ?KEEP ...?
#
# Each KEEP is a gate net whose fingers stay one instance each, or "rf" for every finger with
# rfmode=1. Fingers are parallel when they share the model, the gate, the body, the two channel
# nets in either order, and every parameter but the junction sizes. A merged instance takes the
# first finger's orientation and the mean junction areas and perimeters, with ad and as (pd and
# ps) exchanged for a finger drawn the other way round. Dummies with all four terminals on one
# net carry nothing and are left out. Every other line is copied as it is.

proc read_lines {file} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set opened [llength [lsearch -all -regexp $lines {^\.subckt\s}]]
    set closed [llength [lsearch -all -regexp $lines {^\.ends\M}]]
    if {$opened != 1 || $closed != 1} {
        error "garbled netlist $file: $opened .subckt and $closed .ends lines"
    }
    if {[lsearch -regexp $lines {^\+}] >= 0} {
        error "continuation lines in $file"
    }
    return $lines
}

# A kit MOS line as {nets model parameters}, or "" for any other line
proc mos_line {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match {[Xx]*} [lindex $words 0]]} {
        return ""
    }
    set model [lindex $words 5]
    if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
        if {[lsearch -regexp $words {^sg13_(lv|hv)_}] >= 0} {
            error "garbled device line: $line"
        }
        return ""
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "garbled device line: $line"
        }
        dict set parameters $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "device line without $key: $line"
        }
    }
    foreach key {m ng} {
        if {[dict exists $parameters $key]} {
            error "device line with $key: $line"
        }
    }
    return [list [lrange $words 1 4] $model $parameters]
}

# A SPICE value with a scale suffix (0.95p, 5.38u, 1e-6) as a number
proc number {value} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$} $value -> mantissa suffix]} {
        error "not a number: $value"
    }
    expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]}
}

proc kept {gate parameters keep} {
    if {$gate in $keep} {
        return 1
    }
    expr {"rf" in $keep && [dict exists $parameters rfmode] && [dict get $parameters rfmode] == 1}
}

# The merged netlist's lines, and a count of {fingers instances dummies}
proc merge {lines keep} {
    set groups [dict create]
    set order {}
    set fingers 0
    set dummies 0

    # group
    foreach line $lines {
        set device [mos_line $line]
        if {$device eq ""} {
            continue
        }
        lassign $device nets model parameters
        lassign $nets drain gate source body
        if {[llength [lsort -unique $nets]] == 1} {
            incr dummies
            continue
        }
        incr fingers
        if {[kept $gate $parameters $keep]} {
            set key [list single $fingers]
        } else {
            set shared [dict remove $parameters ad as pd ps]
            set key [list $model $gate $body [lsort [list $drain $source]] [lsort -stride 2 $shared]]
        }
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $device
    }

    # one instance a group, in place of the group's first finger
    set merged {}
    set index 0
    foreach key $order {
        set group [dict get $groups $key]
        lassign [lindex $group 0] nets model parameters
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach device $group {
            lassign $device finger_nets
            set swapped [expr {[lindex $finger_nets 0] ne [lindex $nets 0]}]
            foreach {name other} {ad as as ad pd ps ps pd} {
                set from [expr {$swapped ? $other : $name}]
                dict set sums $name [expr {[dict get $sums $name] + [number [dict get [lindex $device 2] $from]]}]
            }
        }
        set count [llength $group]
        foreach name {ad as pd ps} {
            dict set parameters $name [format %.6g [expr {[dict get $sums $name] / $count}]]
        }
        set words [list XM$index {*}$nets $model]
        dict for {name value} $parameters {
            lappend words $name=$value
        }
        if {$count > 1} {
            lappend words m=$count
        }
        lappend merged [join $words]
        incr index
    }

    # the other lines around them
    set out {}
    set placed 0
    foreach line $lines {
        if {[regexp {^\.subckt\s} $line]} {
            lappend out "* parallel fingers merged by scripts/merge_fingers.tcl" $line
            continue
        }
        if {[mos_line $line] ne ""} {
            if {!$placed} {
                lappend out {*}$merged
                set placed 1
            }
            continue
        }
        lappend out $line
    }
    return [list $out [list $fingers [llength $merged] $dummies]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN OUT ?KEEP ...?"
        exit 1
    }
    lassign $argv in out
    lassign [merge [read_lines $in] [lrange $argv 2 end]] lines counts
    set handle [open $out w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign $counts fingers instances dummies
    puts "$out: $fingers fingers as $instances instances, $dummies dummies left out"
}
