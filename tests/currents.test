# Known-answer tests of the currents testbench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The cases hold ideal sources in place of bias_ref's output devices, so the
# deck's three replica probes are pointed at them.
set probes {
    {^\s*let i_mr1 = } {let i_mr1 = @i.xdut.xbias.icg[current]}
    {^\s*let i_mr2 = } {let i_mr2 = @i.xdut.xbias.icas[current]}
    {^\s*let i_rsf = } {let i_rsf = @i.xdut.xbias.ibuf[current]}
}

proc deck_text {} {
    set channel [open [file join $bench::root tb currents.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Each stage's current, set by a source, comes back from the drop across its
# coil of 1.8 ohm/nH. The ratios differ, so a swapped coil or replica shows.
test currents-known {stages against replicas, 19.2, 18 and 24} -body {
    bench::compare [bench::run currents stage_currents -replace $probes] {
        idd_ma    21.4   0.001
        i_m1_ma    4.8   0.001
        i_mr1_ma   0.25  0.0001
        ratio_m1  19.2   0.01
        i_m2_ma    7.2   0.001
        i_mr2_ma   0.4   0.0001
        ratio_m2  18.0   0.01
        i_sf_ma    8.4   0.001
        i_rsf_ma   0.35  0.0001
        ratio_sf  24.0   0.01
    }
} -result {}

test currents-reversed {M1 and the follower exchanged} -body {
    bench::compare [bench::run currents stage_currents_reversed -replace $probes] {
        i_m1_ma    8.4   0.001
        i_mr1_ma   0.35  0.0001
        ratio_m1  24.0   0.01
        ratio_m2  18.0   0.01
        i_sf_ma    4.8   0.001
        i_rsf_ma   0.25  0.0001
        ratio_sf  19.2   0.01
    }
} -result {}

test currents-off {2.1 mA in all, so no figure} -body {
    set figures [bench::run currents stage_currents_off -replace $probes]
    list [dict size $figures] [string match "*bias is off*" $bench::log]
} -result {0 1}

test currents-missing-nets {a DUT without ldp and fs fails} -body {
    catch {bench::run currents linear_supply -replace $probes}
} -result 1

test currents-missing-dut {a missing DUT file fails} -body {
    catch {bench::run currents no_such_case -replace $probes}
} -result 1

# The deck's coil values and probes against the design they measure
test currents-coils {the deck's coils are those of design/lna.spice} -body {
    set channel [open [file join $bench::root design lna.spice]]
    set netlist [read $channel]
    close $channel
    set mismatches {}
    foreach {name instance} {r_ls xls r_ld xld r_lf xlf} {
        regexp -line "^\\.csparam $name=\\{w0\\*(\\S+)/20\\}" [deck_text] -> deck_value
        regexp -line "^$instance \\S+ \\S+ ind_q10 l=(\\S+)\$" $netlist -> design_value
        if {![info exists deck_value] || ![info exists design_value]} {
            lappend mismatches "$name not found"
        } elseif {$deck_value ne $design_value} {
            lappend mismatches "$name: $deck_value in the deck, $design_value in the design"
        }
        unset -nocomplain deck_value design_value
    }
    set mismatches
} -result {}

test currents-probes {the replica probes name bias_ref's output devices} -body {
    set channel [open [file join $bench::root design bias_ref.sch]]
    set schematic [read $channel]
    close $channel
    set channel [open [file join $bench::root design lna.spice]]
    set netlist [read $channel]
    close $channel
    set found {}
    foreach device [regexp -all -inline {xbias\.(xmo\w+)\.nsg13_lv_pmos} [deck_text]] {
        if {[string match xmo* $device]} {
            set name [string range $device 1 end]
            lappend found [expr {[string first "name=[string toupper $name]\n" $schematic] >= 0}]
        }
    }
    lappend found [regexp -line {^xbias ib_cg ib_cas ib_buf ib_g3 ib_sg vdd vss bias_ref$} $netlist]
} -result {1 1 1 1}

cleanupTests
