# Known-answer tests of the loop bench, tb/loop.spice and tb/loop.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases [file join $bench::root tests cases]

# header of a typical corner, as signoff writes it
proc header_text {} {
    return [join [list \
        ".lib [bench::kit_models]/cornerMOSlv.lib mos_tt" \
        ".lib [bench::kit_models]/cornerRES.lib res_typ" \
        ".lib [bench::kit_models]/cornerCAP.lib cap_typ" \
        ".temp 27" \
        ".param vdd=1.2" \
        ".option reltol=1e-4 method=gear"] \n]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The deck on a case that defines step_bias_open and bias_ref. The kit's gates
# are left out, so the case's loop is the whole loop.
proc run_deck {case} {
    set channel [open [file join $bench::root tb loop.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set lines [bench::replace_line $lines {^\.include\s+step_bias_open\.spice\s*$} \
        [list ".include [file join $::cases $case.spice]"]]
    set lines [bench::replace_line $lines {^xgates\s} [list "* no gates"]]
    set lines [linsert $lines 1 [header_text]]

    set folder [bench::folder]
    set here [pwd]
    try {
        bench::spiceinit $folder
        write_file [file join $folder loop.cir] [join $lines \n]
        cd $folder
        set status [catch {exec ngspice -b loop.cir 2>@1} log]
    } finally {
        cd $here
        file delete -force $folder
    }
    set bench::log $log
    regexp -nocase -line {^\s*error\M.*$} $log first_error
    if {$status || [info exists first_error]} {
        error "ngspice failed on loop with $case"
    }
    return [bench::parse $log]
}

# tb/loop.tcl as signoff runs it, on a cells netlist from tests/cases
proc run_script {netlist} {
    set folder [bench::folder]
    set header [file join $folder header.spice]
    write_file $header [header_text]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::cases $netlist.spice]
    set here [pwd]
    try {
        cd $bench::root
        set status [catch {exec [info nameofexecutable] tb/loop.tcl 2>@1} output]
    } finally {
        cd $here
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
        file delete -force $folder
    }
    set bench::log $output
    if {$status} {
        error "loop bench failed: $output"
    }
    return [bench::parse $output]
}

# T(f) = 1000/((1 + jf/1 kHz)(1 + jf/1 MHz)) crosses unity at 0.78615 MHz with
# 51.90 deg of margin. With the second pole at 3 MHz the margin would be 72.44 deg,
# and without it 90.06 deg at 1.0 MHz, so a lost pole or a doubled one is caught.
# The supply takes 120 uA in 10 kohm, the reference 10 uA.

test loop-two-pole {a two-pole loop, 51.90 deg at 0.786 MHz} -body {
    bench::compare [run_deck loop_two_pole] {
        phase_margin_deg  51.90   0.2
        unity_gain_mhz     0.7862 0.005
        loop_gain_db      60      0.05
        sg_v               0      0.001
        idd_ua           130      0.5
    }
} -result {}

test loop-one-pole {a one-pole loop, 90.06 deg at 1.0 MHz} -body {
    bench::compare [run_deck loop_one_pole] {
        phase_margin_deg  90.06   0.2
        unity_gain_mhz     1.0    0.005
        loop_gain_db      60      0.05
    }
} -result {}

test loop-positive {positive feedback at DC prints no figure} -body {
    set figures [run_deck loop_positive]
    list [dict size $figures] [regexp {positive feedback at DC} $bench::log]
} -result {0 1}

test loop-no-crossover {a loop under unity everywhere prints 180 and says so} -body {
    set figures [run_deck loop_no_crossover]
    list [bench::compare $figures {phase_margin_deg 180 0.001 loop_gain_db -6.0206 0.05}] \
        [dict exists $figures unity_gain_mhz] [regexp {note: no crossover} $bench::log]
} -result {{} 0 1}

test loop-idle {a cell that draws no current prints no figure} -body {
    set figures [run_deck loop_idle]
    list [dict size $figures] [regexp {bias is off} $bench::log]
} -result {0 1}

test loop-missing-case {a missing DUT fails} -body {
    run_deck no_such_case
} -returnCodes error -match glob -result {ngspice failed on loop*}

test loop-wrong-ports {step_bias_open without rg fails} -body {
    run_deck loop_wrong_ports
} -returnCodes error -match glob -result {ngspice failed on loop*}

test loop-script {tb/loop.tcl breaks the loop at XMREP's gate} -body {
    bench::compare [run_script loop_netlist] {
        phase_margin_deg  51.90   0.2
        unity_gain_mhz     0.7862 0.005
        loop_gain_db      60      0.05
        idd_ua           130      0.5
    }
} -result {}

test loop-script-no-replica {a step_bias without XMREP fails} -body {
    run_script loop_netlist_no_replica
} -returnCodes error -match glob -result {*no step_bias with one replica XMREP*}

test loop-script-no-netlist {a missing netlist fails} -body {
    run_script no_such_netlist
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
