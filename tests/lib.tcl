# Runs a testbench deck on a test DUT from tests/cases and reads its figures

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
    variable log ""
}

# Temporary run folder, unique to this process
proc bench::folder {} {
    variable count
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    } else {
        set base /tmp
    }
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set path [file join $base limba_bench_[pid]_[incr count]]
        if {![file exists $path]} {
            file mkdir $path
            return $path
        }
    }
    error "no free run folder under $base"
}

# Replace exactly one line that matches pattern
proc bench::replace_line {lines pattern replacement} {
    set index [lsearch -all -regexp $lines $pattern]
    if {[llength $index] != 1} {
        error "expected one line matching '$pattern', found [llength $index]"
    }
    return [lreplace $lines $index $index {*}$replacement]
}

# The deck as the sign-off tool would see it, with the DUT swapped for a case
proc bench::deck {deck_file case_file idd_min {replace {}}} {
    variable root
    set channel [open $deck_file]
    set lines [split [read $channel] \n]
    close $channel

    set lines [replace_line $lines {^\.include\s+design/lna\.spice\s*$} \
        [list ".include $case_file"]]
    set lines [replace_line $lines {^\.include\s+design/ind_q10\.spice\s*$} {}]
    if {$idd_min ne ""} {
        set lines [replace_line $lines {^\.param\s+idd_min\s*=} \
            [list ".param idd_min=$idd_min"]]
    }
    foreach {pattern line} $replace {
        set lines [replace_line $lines $pattern [list $line]]
    }

    # header after the title line, as signoff/lna.toml sets it up
    set header [list \
        ".lib [kit_models]/cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        ".param vdd=1.2" \
        ".option reltol=1e-4 method=gear" \
        ".include [file join $root design ind_q10.spice]"]
    return [join [linsert $lines 1 {*}$header] \n]
}

# The kit's folder under PDK_ROOT
proc bench::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# The kit's model folder. The compression deck's Vdsat probes are kit devices.
proc bench::kit_models {} {
    return [file join [kit_root] libs.tech ngspice models]
}

# Figures from an ngspice log. A line of the form "name = value" whose value
# is not a number is an error, and so is a name printed twice. A meas line
# ("name = value from= ... to= ...") counts as its value.
proc bench::parse {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s+=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        # a meas result carries its window or crossing after the number
        regexp {^(\S+)\s+(at|from|with)=} $value -> value
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "garbled figure: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# One ngspice thread and the kit's compiled models, as signoff sets up a run folder
proc bench::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    set osdi [file join [file dirname [kit_models]] osdi]
    foreach model {psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# Run tb/DECK.spice on tests/cases/CASE.spice and return its figures.
# Options: -idd_min VALUE overrides the deck's threshold (for DUTs that draw
# no supply current), -replace {PATTERN LINE ...} swaps single deck lines
# (device probes that a case cannot hold), -keep 1 leaves the run folder in place.
proc bench::run {deck case args} {
    variable root
    variable log
    set options {-idd_min "" -replace {} -keep 0}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    set log ""

    set text [deck [file join $root tb $deck.spice] \
        [file join $root tests cases $case.spice] [dict get $options -idd_min] \
        [dict get $options -replace]]
    set folder [folder]
    set here [pwd]
    try {
        spiceinit $folder
        set channel [open [file join $folder $deck.cir] w]
        puts $channel $text
        close $channel

        cd $folder
        set status [catch {exec ngspice -b $deck.cir 2>@1} log]
    } finally {
        cd $here
        if {![dict get $options -keep]} {
            file delete -force $folder
        }
    }

    # ngspice stops with exit 1 on a netlist error, but an error inside the
    # control section only prints a line and carries on
    set first_error ""
    regexp -nocase -line {^\s*error\M.*$} $log first_error
    if {$status} {
        error "ngspice failed on $deck with $case: [string trim $first_error]"
    }
    if {$first_error ne ""} {
        error "ngspice reported an error on $deck with $case: [string trim $first_error]"
    }
    return [parse $log]
}

# Compare figures with expected values, {name value tolerance ...}.
# Returns the list of mismatches, empty when every figure is within tolerance.
proc bench::compare {figures expected} {
    set mismatches {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend mismatches "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend mismatches "$name = [dict get $figures $name], expected $value +- $tolerance"
        }
    }
    return $mismatches
}
