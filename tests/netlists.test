# Leaf netlists from xschem against their reference device lists

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set cells {cg_stage cas_stage sf_buffer bias_ref supply_decap step_bias}

proc read_lines {file} {
    if {![file readable $file]} {
        error "no file $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# The .subckt line and the sorted device lines of one xschem netlist, with
# runs of blanks made single. xschem writes the header as "**.subckt" for a
# top-level schematic. A netlist without exactly one .subckt and one .ends
# is an error.
proc device_list {file} {
    set header ""
    set devices {}
    set ends 0
    foreach line [read_lines $file] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {[regexp {^(?:\*\*)?\.subckt (.*)$} $line -> ports]} {
            if {$header ne ""} {
                error "two .subckt lines in $file"
            }
            set header ".subckt $ports"
        } elseif {[regexp {^(?:\*\*)?\.ends\M} $line]} {
            incr ends
        } elseif {[string match {[Xx]*} $line]} {
            lappend devices $line
        }
    }
    if {$header eq "" || $ends != 1} {
        error "garbled netlist $file: no .subckt line or not one .ends"
    }
    return [list $header [lsort $devices]]
}

# The same from a reference list: a comment line, the .subckt line, then device lines
proc reference_list {file} {
    set lines {}
    foreach line [read_lines $file] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$line ne "" && ![string match #* $line]} {
            lappend lines $line
        }
    }
    set header [lindex $lines 0]
    if {![string match ".subckt *" $header] || [llength $lines] < 2} {
        error "garbled reference $file"
    }
    return [list $header [lsort [lrange $lines 1 end]]]
}

# Differences between a netlist and its reference, empty when they agree
proc compare_netlist {netlist reference} {
    lassign [device_list $netlist] header devices
    lassign [reference_list $reference] want_header want_devices
    set differences {}
    if {$header ne $want_header} {
        lappend differences "ports: $header, expected $want_header"
    }
    foreach line $want_devices {
        if {$line ni $devices} {
            lappend differences "missing: $line"
        }
    }
    foreach line $devices {
        if {$line ni $want_devices} {
            lappend differences "extra: $line"
        }
    }
    if {$differences eq "" && [llength $devices] != [llength $want_devices]} {
        lappend differences "device count [llength $devices], expected [llength $want_devices]"
    }
    return $differences
}

# the drawn leaves, from `make netlists`

foreach cell $cells {
    test netlist-$cell "$cell keeps its ports, devices, nets and sizes" -body {
        compare_netlist [file join $root build netlist $cell.spice] \
            [file join $cases netlist_$cell.txt]
    } -result {}
}

# known answers on cg_stage cases

test netlist-reordered {device order and spacing do not matter} -body {
    compare_netlist [file join $cases netlist_reordered.spice] [file join $cases netlist_cg_stage.txt]
} -result {}

test netlist-swapped-pins {M1 with drain and source swapped is caught} -body {
    compare_netlist [file join $cases netlist_swapped_pins.spice] [file join $cases netlist_cg_stage.txt]
} -result [list \
    "missing: XM1 d1 g1 rfin vss sg13_lv_nmos w=10u l=0.13u ng=2 m=10 rfmode=1" \
    "extra: XM1 rfin g1 d1 vss sg13_lv_nmos w=10u l=0.13u ng=2 m=10 rfmode=1"]

test netlist-changed-size {Rd1 at a tenth of its length is caught} -body {
    compare_netlist [file join $cases netlist_changed_size.spice] [file join $cases netlist_cg_stage.txt]
} -result [list \
    "missing: XRd1 d1 x vss rppd w=1e-6 l=37.5e-6 m=1 b=0" \
    "extra: XRd1 d1 x vss rppd w=1e-6 l=3.75e-6 m=1 b=0"]

test netlist-port-order {rfin and d1 exchanged in the .subckt line is caught} -body {
    compare_netlist [file join $cases netlist_port_order.spice] [file join $cases netlist_cg_stage.txt]
} -result {{ports: .subckt cg_stage d1 rfin x ib vdd vss lo sg, expected .subckt cg_stage rfin d1 x ib vdd vss lo sg}}

test netlist-shunt-on-lo {Msx driven from lo instead of its driver is caught} -body {
    compare_netlist [file join $cases netlist_shunt_on_lo.spice] [file join $cases netlist_cg_stage.txt]
} -result [list \
    "missing: XMsx x shunt_g vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1" \
    "extra: XMsx x lo vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1"]

test netlist-before-step {a netlist from before the gain step is caught} -body {
    compare_netlist [file join $cases netlist_before_step.spice] [file join $cases netlist_cg_stage.txt]
} -result [list \
    "ports: .subckt cg_stage rfin d1 x ib vdd vss, expected .subckt cg_stage rfin d1 x ib vdd vss lo sg" \
    "missing: XMdn shunt_g lo sg vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
    "missing: XMdp shunt_g lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
    "missing: XMsd1 d1 shunt_g vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1" \
    "missing: XMsx x shunt_g vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1"]

test netlist-before-sg {a netlist with Mdn's source still on vss and no sg port is caught} -body {
    compare_netlist [file join $cases netlist_before_sg.spice] [file join $cases netlist_cg_stage.txt]
} -result [list \
    "ports: .subckt cg_stage rfin d1 x ib vdd vss lo, expected .subckt cg_stage rfin d1 x ib vdd vss lo sg" \
    "missing: XMdn shunt_g lo sg vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
    "extra: XMdn shunt_g lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]

test netlist-missing-device {a device only in the reference is caught} -body {
    compare_netlist [file join $cases netlist_missing_device.spice] [file join $cases netlist_cg_stage.txt]
} -result {{missing: XCg1 g1 vss cap_cmim w=58e-6 l=58e-6 m=1}}

test netlist-extra-device {a device only in the netlist is caught} -body {
    compare_netlist [file join $cases netlist_extra_device.spice] [file join $cases netlist_cg_stage.txt]
} -result {{extra: XCg2 g1 vss cap_cmim w=58e-6 l=58e-6 m=1}}

test netlist-other-cell {another cell's reference does not match} -body {
    # the ports, sf_buffer's 9 devices missing and cg_stage's 11 extra
    llength [compare_netlist [file join $cases netlist_reordered.spice] [file join $cases netlist_sf_buffer.txt]]
} -result 21

test netlist-cut {a netlist cut off before .ends is an error} -body {
    compare_netlist [file join $cases netlist_cut.spice] [file join $cases netlist_cg_stage.txt]
} -returnCodes error -match glob -result {garbled netlist *}

test netlist-missing {a missing netlist is an error} -body {
    compare_netlist [file join $cases no_such_netlist.spice] [file join $cases netlist_cg_stage.txt]
} -returnCodes error -match glob -result {no file *}

test netlist-garbled-reference {a reference without its .subckt line is an error} -body {
    compare_netlist [file join $cases netlist_reordered.spice] [file join $cases netlist_swapped_pins.spice]
} -returnCodes error -match glob -result {garbled reference *}

# The R= beside each rppd and rsil in the drawings is a display value that the
# netlist does not use. It must stay the kit's nominal for the drawn w and l.
proc kit_resistance {model w l} {
    switch -- $model {
        rppd { return [expr {70.0e-6 / $w + 260.0 * $l / ($w + 6.0e-9)}] }
        rsil { return [expr {9.0e-6 / $w + 7.0 * $l / ($w + 1.0e-8)}] }
        default { error "no sheet values for $model" }
    }
}

proc engineering {text} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([kM]?)$} $text -> number prefix]} {
        error "garbled value $text"
    }
    return [expr {$number * [dict get {"" 1 k 1e3 M 1e6} $prefix]}]
}

# Each resistor in a schematic whose drawn value is more than 1% off the kit's nominal
proc stale_values {sch} {
    set text [join [read_lines $sch] \n]
    set stale {}
    set count 0
    foreach {whole body} [regexp -all -inline {C \{sg13g2_pr/(?:rppd|rsil)\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        set attributes [dict create]
        foreach line [split $body \n] {
            if {[regexp {^(\w+)=(.*)$} [string trim $line] -> key value]} {
                dict set attributes $key $value
            }
        }
        foreach key {name model w l value} {
            if {![dict exists $attributes $key]} {
                error "resistor without $key in $sch"
            }
        }
        set nominal [kit_resistance [dict get $attributes model] [dict get $attributes w] [dict get $attributes l]]
        set drawn [engineering [dict get $attributes value]]
        if {abs($drawn - $nominal) > 0.01 * $nominal} {
            lappend stale [format "%s %s, kit %.4g" [dict get $attributes name] [dict get $attributes value] $nominal]
        }
        incr count
    }
    if {$count == 0} {
        error "no resistor in $sch"
    }
    return $stale
}

test resistor-nominal {known answers of the kit's sheet values} -body {
    list [format %.1f [kit_resistance rppd 0.5e-6 0.52e-6]] [format %.3f [kit_resistance rsil 10e-6 5.9e-6]]
} -result {407.2 5.026}

foreach cell $cells {
    test resistor-values-$cell "$cell shows each resistor at its kit nominal" -body {
        stale_values [file join $root design $cell.sch]
    } -result {}
}

test resistor-values-stale {a value drawn ten times too high is caught} -body {
    stale_values [file join $cases stale_value.sch]
} -result {{Rg1 5.00k, kit 499.7}}

test resistor-values-missing {a resistor without a drawn value is an error} -body {
    stale_values [file join $cases no_value.sch]
} -returnCodes error -match glob -result {resistor without value *}

cleanupTests
