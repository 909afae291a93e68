# RF devices of the extracted core: rfmode=1 and the finger counts of M1, M2 and M3

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Fingers of one device in a flat extracted netlist, found by its nets: the gate and the two
# channel nets in either order. Returns {fingers with_rfmode}. A missing file, a netlist without
# its .subckt and .ends, or a sg13_lv_nmos line with other than four nets and w, l is an error.
proc fingers {file gate channel} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set opened 0
    set closed 0
    set fingers 0
    set rf 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { incr opened }
            .ends { incr closed }
            x* {
                set model [lsearch -inline -regexp $words {^sg13_}]
                if {$model eq "" || $model in {sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}} {
                    continue
                }
                set index [lsearch -exact $words $model]
                if {$model ne "sg13_lv_nmos" || $index != 5
                        || ![regexp {\sw=\S+} $line] || ![regexp {\sl=\S+} $line]} {
                    error "garbled device line in $file: $line"
                }
                lassign [lrange $words 1 4] drain g source
                if {$g ne $gate || [lsort [list $drain $source]] ne [lsort $channel]} {
                    continue
                }
                incr fingers
                if {[regexp {\srfmode=1(\s|$)} $line]} {
                    incr rf
                }
            }
        }
    }
    if {$opened != 1 || $closed != 1} {
        error "garbled netlist $file: $opened .subckt and $closed .ends lines"
    }
    return [list $fingers $rf]
}

# known answers on small cases

test fingers-count {three fingers in either orientation, replica and dummy left out} -body {
    fingers [file join $cases extracted_rf.spice] g {d s}
} -result {3 3}

test fingers-channel-order {the channel nets may be given in either order} -body {
    fingers [file join $cases extracted_rf.spice] g {s d}
} -result {3 3}

test fingers-lost-rfmode {a finger without rfmode is counted but not as RF} -body {
    fingers [file join $cases extracted_no_rfmode.spice] g {d s}
} -result {3 2}

test fingers-missing {a missing netlist is an error} -body {
    fingers [file join $cases no_such_netlist.spice] g {d s}
} -returnCodes error -match glob -result {no extracted netlist *}

test fingers-cut {a netlist cut off mid-line is an error} -body {
    fingers [file join $cases extracted_cut.spice] g {d s}
} -returnCodes error -match glob -result {garbled *}

# the extracted core, from `make extract`

set extracted [file join $root build extracted]

test core-m1 {M1: 20 fingers, each with rfmode=1} -body {
    fingers [file join $extracted cg_stage.spice] g1 {d1 rfin}
} -result {20 20}

test core-m2 {M2: 20 fingers, each with rfmode=1} -body {
    fingers [file join $extracted cas_stage.spice] g2 {mid vss}
} -result {20 20}

test core-m3 {M3: 96 fingers, each with rfmode=1; Mr3 shares the gate but not the channel} -body {
    fingers [file join $extracted cas_stage.spice] ib_g3 {o2 mid}
} -result {96 96}

cleanupTests
