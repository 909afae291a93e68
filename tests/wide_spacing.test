# Wide-metal spacing of the drawn core (scripts/wide_spacing.tcl, Magic's full rules for the
# kit): both drawn cells are free of it, a planted 0.19 um gap beside the g2 line is found in its
# place, and a missing, garbled or cut-off GDS or an unknown cell is an error

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set root $bench::root
set gds [file join $root build gds]

proc magic_command {} {
    list magic -dnull -noconsole \
        -rcfile [file join [bench::kit_root] libs.tech magic ihp-sg13g2.magicrc]
}

# Errors of one cell as {count {rule x0 y0 x1 y1} ...}. A non-zero exit, a missing count line,
# or a count that differs from the boxes listed is an error. Magic runs in its own run folder.
proc wide_spacing {file cell} {
    set folder [bench::folder]
    set ::env(WIDE_SPACING_GDS) [file normalize $file]
    set ::env(WIDE_SPACING_CELL) $cell
    set script [file join $::root scripts wide_spacing.tcl]
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr {*}[magic_command] $script </dev/null 2>@1} output]
    cd $here
    file delete -force $folder
    if {$status} {
        set messages [lsearch -all -inline -regexp [split $output \n] {^wide_spacing}]
        error "wide_spacing.tcl failed: [join $messages {; }]"
    }
    set boxes {}
    set count ""
    foreach line [split $output \n] {
        if {[regexp {^wide_spacing (\S+) errors (\d+)$} $line -> name number]} {
            if {$name ne $cell} {
                error "count for $name, not $cell"
            }
            set count $number
        } elseif {[regexp {^wide_spacing (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> rule x0 y0 x1 y1]} {
            foreach value [list $x0 $y0 $x1 $y1] {
                if {![string is double -strict $value]} {
                    error "unparsed box: $line"
                }
            }
            lappend boxes [list $rule $x0 $y0 $x1 $y1]
        }
    }
    if {$count eq ""} {
        error "no error count for $cell"
    }
    if {$count != [llength $boxes]} {
        error "count $count for [llength $boxes] boxes"
    }
    return [list $count {*}$boxes]
}

# The drawing with a patch from tests/cases applied to a copy of layout/core.tcl, drawn by
# Magic into a run folder; returns the folder, which holds raw/CELL.gds
proc patched_drawing {patch} {
    set folder [bench::folder]
    file mkdir [file join $folder layout]
    file copy [file join $::root layout core.tcl] [file join $folder layout core.tcl]
    exec patch -s -p1 -d $folder -i [file join $::root tests cases $patch]
    set ::env(LAYOUT_OUT) [file join $folder raw]
    set here [pwd]
    cd $folder
    set status [catch {
        exec -ignorestderr {*}[magic_command] [file join layout core.tcl] \
            </dev/null >magic.log 2>@1
    } message]
    cd $here
    unset ::env(LAYOUT_OUT)
    if {$status} {
        error "Magic failed on the patched drawing: $message"
    }
    return $folder
}

test wide-spacing-core {both drawn cells have no wide-metal spacing error} -body {
    list [wide_spacing [file join $gds cg_stage.gds] cg_stage] \
        [wide_spacing [file join $gds cas_stage.gds] cas_stage]
} -result {0 0}

test wide-spacing-planted {a 0.19 um gap between the 1.5 um g2 line and M2's dummy, over
        1.1 um, is an M1.e error beside the gap (31.49 to 31.68 um, 17.185 to 18.3 um) and
        nowhere else} -body {
    set folder [patched_drawing wide_spacing.patch]
    set found [wide_spacing [file join $folder raw cas_stage.gds] cas_stage]
    file delete -force $folder
    set places {}
    foreach box [lrange $found 1 end] {
        lassign $box rule x0 y0 x1 y1
        set beside [expr {$x0 >= 31.4 && $x1 <= 31.8 && $y0 < 18.3 && $y1 > 17.185}]
        lappend places [list $rule $beside]
    }
    list [expr {[lindex $found 0] > 0}] [lsort -unique $places]
} -result {1 {{M1.e 1}}}

test wide-spacing-missing {a GDS that is not there is an error} -body {
    wide_spacing [file join $gds nokit.gds] cas_stage
} -returnCodes error -match glob -result {*no GDS*}

test wide-spacing-garbled {a file that is not a GDS is an error} -body {
    set folder [bench::folder]
    set file [file join $folder garbled.gds]
    set handle [open $file w]
    puts $handle "not a GDS stream"
    close $handle
    catch {wide_spacing $file cas_stage} message
    file delete -force $folder
    set message
} -match glob -result {*not a whole GDS*}

test wide-spacing-cut {a GDS cut off 200 bytes before its end is an error, not a partial read} -body {
    set folder [bench::folder]
    set handle [open [file join $gds cas_stage.gds] rb]
    set data [read $handle]
    close $handle
    set file [file join $folder cut.gds]
    set handle [open $file wb]
    puts -nonewline $handle [string range $data 0 end-200]
    close $handle
    catch {wide_spacing $file cas_stage} message
    file delete -force $folder
    set message
} -match glob -result {*not a whole GDS*}

test wide-spacing-wrong-cell {a cell that the GDS does not hold is an error} -body {
    wide_spacing [file join $gds cas_stage.gds] nokit
} -returnCodes error -match glob -result {*holds no cell nokit*}

cleanupTests
