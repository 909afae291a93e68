# Wide-metal spacing of one drawn cell, in Magic's full DRC rules for the kit
#
# Run as: WIDE_SPACING_GDS=build/gds/cas_stage.gds WIDE_SPACING_CELL=cas_stage \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/wide_spacing.tcl
#
# The kit's KLayout deck, which the sign-off runs, passes a 1.5 um Metal1 line 0.19 um from a
# dummy's Metal1 over a 1.1 um run (M1.e asks 0.22 um; tests/cases/wide_spacing.patch), and
# Magic's full rules flag it. This stands in for the wide-metal spacing rules alone: M1.e, M1.f,
# M2.e to M5.e, M2.f to M5.f and TM2.bR.
# Prints one line per error box, "wide_spacing RULE x0 y0 x1 y1" in um, then
# "wide_spacing CELL errors N", and exits 0. A missing GDS, one cut off or not a GDS at all, a
# cell that the GDS does not hold, or a DRC style that the kit does not have exits 1.

proc fail {message} {
    puts "wide_spacing: $message"
    exit 1
}

foreach name {WIDE_SPACING_GDS WIDE_SPACING_CELL} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds $::env(WIDE_SPACING_GDS)
set cell $::env(WIDE_SPACING_CELL)
if {![file readable $gds]} {
    fail "no GDS $gds"
}

# Magic reads a GDS cut off in its last cell with only a message, so the file must start with
# the HEADER record and end with ENDLIB (zero padding after it allowed)
set handle [open $gds rb]
set data [read $handle]
close $handle
set end [string last "\x00\x04\x04\x00" $data]
if {[string range $data 0 3] ne "\x00\x06\x00\x02" || $end < 0
        || [string trimright [string range $data [expr {$end + 4}] end] "\x00"] ne ""} {
    fail "$gds is not a whole GDS (no HEADER at its start or no ENDLIB at its end)"
}
unset data

# the cell's rules as Magic has them; an unknown style or a GDS that Magic can't read is an error
if {[catch {drc style drc(full)} message]} {
    fail "no DRC style drc(full): $message"
}
if {[drc list style] ne "drc(full)"} {
    fail "DRC style is [drc list style], not drc(full)"
}
if {[catch {gds read $gds} message]} {
    fail "cannot read $gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds holds no cell $cell"
}
load $cell
select top cell
if {[llength [box values]] != 4 || [lindex [box values] 0] == [lindex [box values] 2]} {
    fail "cell $cell is empty"
}

drc check
drc catchup

set count 0
foreach {why boxes} [drc listall why] {
    if {![regexp {\((M[1-5]\.[ef]|TM2\.bR)\)\s*$} $why -> rule]} {
        continue
    }
    foreach area $boxes {
        if {[llength $area] != 4} {
            fail "unparsed error box '$area' for $rule"
        }
        puts "wide_spacing $rule [join $area { }]"
        incr count
    }
}
puts "wide_spacing $cell errors $count"
quit -noprompt
