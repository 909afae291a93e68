# Benches that rebuild part of the amplifier must use the coils of design/lna.spice

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Coil values by instance name, from lines "xNAME a b ind_q10 l=VALUE"
proc coils {text} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^(x\w+) \S+ \S+ ind_q10 l=(\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

set design [coils [read_file [file join $root design lna.spice]]]

test coils-design {the amplifier has its five coils} -body {
    lsort [dict keys $design]
} -result {xl1 xl2 xld xlf xls}

foreach deck {cg_stage cas_stage} {
    test coils-$deck "tb/$deck.spice uses the amplifier's coils" -body {
        set mismatches {}
        set bench [coils [read_file [file join $root tb $deck.spice]]]
        if {![dict size $bench]} {
            lappend mismatches "no coil found"
        }
        dict for {name value} $bench {
            if {![dict exists $design $name]} {
                lappend mismatches "$name is not a coil of the amplifier"
            } elseif {[dict get $design $name] ne $value} {
                lappend mismatches "$name: $value, the amplifier has [dict get $design $name]"
            }
        }
        set mismatches
    } -result {}
}

test coils-garbled {a coil line without its value is not read as a coil} -body {
    coils "xls rfin 0 ind_q10 l=\nxl1 d1 x ind_q10 l=3n\n"
} -result {xl1 3n}

cleanupTests
