# Devices of the extracted core: rfmode=1 and the finger counts of M1, M2 and M3, and the
# gain-step shunts drawn at their schematic sizes

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# A SPICE length (5u, 1.63u, 2e-6) in um
proc microns {value} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)$} $value -> number suffix]} {
        error "not a length: $value"
    }
    expr {$number * [dict get {"" 1e6 m 1e3 u 1 n 1e-3 p 1e-6} [string tolower $suffix]]}
}

# Transistor lines of one model in a flat extracted netlist, each as {drain gate source w rf}
# with w in um and rf 1 where the line has rfmode=1. A missing file, a netlist without its
# .subckt and .ends, an unknown sg13_ model, or a line of the model with other than four nets
# and w, l is an error.
proc devices {file model} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set opened 0
    set closed 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { incr opened }
            .ends { incr closed }
            x* {
                set name [lsearch -inline -regexp $words {^sg13_}]
                if {$name eq ""} {
                    continue
                }
                if {$name ni {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}} {
                    error "garbled device line in $file: $line"
                }
                if {$name ne $model} {
                    continue
                }
                if {[lsearch -exact $words $name] != 5 || ![regexp {\sw=(\S+)} $line -> w]
                        || ![regexp {\sl=\S+} $line]} {
                    error "garbled device line in $file: $line"
                }
                lassign [lrange $words 1 3] drain gate source
                set rf [regexp {\srfmode=1(\s|$)} $line]
                lappend found [list $drain $gate $source [microns $w] $rf]
            }
        }
    }
    if {$opened != 1 || $closed != 1} {
        error "garbled netlist $file: $opened .subckt and $closed .ends lines"
    }
    return $found
}

# Fingers of one device, found by its nets: the gate and the two channel nets in either order.
# Returns {fingers with_rfmode total_width_um}.
proc device {file model gate channel} {
    set fingers 0
    set rf 0
    set width 0.0
    foreach line [devices $file $model] {
        lassign $line drain g source w with_rf
        if {$g ne $gate || [lsort [list $drain $source]] ne [lsort $channel]} {
            continue
        }
        incr fingers
        incr rf $with_rf
        set width [expr {$width + $w}]
    }
    return [list $fingers $rf $width]
}

proc fingers {file gate channel} {
    lrange [device $file sg13_lv_nmos $gate $channel] 0 1
}

# Fingers and total width of one instance in an xschem netlist, where w is the width of all
# ng fingers of one of its m copies. Returns {fingers total_width_um}.
proc schematic_size {file instance} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $instance} {
            continue
        }
        set size [dict create ng 1 m 1]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(w|ng|m)=(\S+)$} $word -> key value]} {
                dict set size $key $value
            }
        }
        set m [dict get $size m]
        return [list [expr {[dict get $size ng] * $m}] [expr {[microns [dict get $size w]] * $m}]]
    }
    error "no instance $instance in $file"
}

# A shunt of the extracted core against its schematic instance: the same fingers, and the
# same total width within 1% (the generator draws fingers on a 10 nm grid)
proc same_size {cell instance model gate channel} {
    global root
    lassign [device [file join $root build extracted $cell.spice] $model $gate $channel] fingers rf width
    lassign [schematic_size [file join $root build netlist $cell.spice] $instance] want_fingers want_width
    if {$fingers != $want_fingers || abs($width - $want_width) > 0.01 * $want_width} {
        return "drawn $fingers fingers, $width um; schematic $want_fingers fingers, $want_width um"
    }
    return same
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

test device-pmos {pmos fingers and their total width, an nmos on the same nets left out} -body {
    device [file join $cases extracted_shunt.spice] sg13_lv_pmos g {d vdd}
} -result {3 0 4.89}

test schematic-size {an xschem instance's w is all its fingers, times m} -body {
    list [schematic_size [file join $cases netlist_shunt.spice] XMsx] \
        [schematic_size [file join $cases netlist_shunt.spice] XM1]
} -result {{4 20} {20 100}}

test microns-suffix {lengths with a scale suffix or an exponent} -body {
    list [microns 1.63u] [microns 2e-6] [microns 130n]
} -result {1.63 2.0 0.13}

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

test core-msd1 {Msd1 from d1 to vdd at its schematic size} -body {
    same_size cg_stage XMsd1 sg13_lv_pmos shunt_g {d1 vdd}
} -result same

test core-msx {Msx from x to vdd at its schematic size} -body {
    same_size cg_stage XMsx sg13_lv_pmos shunt_g {x vdd}
} -result same

test core-mso2 {Mso2 from o2 to vdd at its schematic size} -body {
    same_size cas_stage XMso2 sg13_lv_pmos shunt_g {o2 vdd}
} -result same

test core-drivers {each cell's driver: Mdp and Mdn from lo to shunt_g, Mdn's source on sg} -body {
    foreach cell {cg_stage cas_stage} {
        lappend sizes [same_size $cell XMdp sg13_lv_pmos lo {shunt_g vdd}] \
            [same_size $cell XMdn sg13_lv_nmos lo {shunt_g sg}]
    }
    set sizes
} -result {same same same same}

cleanupTests
