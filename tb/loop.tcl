# Limba loop bench: runs tb/loop.spice on step_bias with its replica's gate brought out

set root [pwd]

proc fail {message} {
    puts stderr "loop bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}

proc read_text {file} {
    if {[catch {open $file} channel]} {
        fail "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# step_bias_open: step_bias with the replica's gate moved from sg to a port rg.
# The replica is XMREP, the one device whose drain is rep and whose gate is sg.
proc open_loop {netlist} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {[regexp -nocase {^(\*\*)?\.subckt$} $first] && [string equal -nocase [lindex $fields 1] step_bias]} {
                if {[lrange $fields 2 end] ne {sg ib vdd vss}} {
                    fail "step_bias has ports [lrange $fields 2 end], expected sg ib vdd vss"
                }
                set inside 1
                lappend lines ".subckt step_bias_open sg rg ib vdd vss"
            }
            continue
        }
        if {[regexp -nocase {^(\*\*)?\.ends} $first]} {
            lappend lines ".ends step_bias_open"
            break
        }
        if {$first eq "xmrep"} {
            if {[lindex $fields 1] ne "rep" || [lindex $fields 2] ne "sg"} {
                fail "the replica is not on rep and sg: $line"
            }
            set line [join [lreplace $fields 2 2 rg] " "]
            incr found
        }
        lappend lines $line
    }
    if {!$inside || [lindex $lines end] ne ".ends step_bias_open" || $found != 1} {
        fail "no step_bias with one replica XMREP in $::env(SIGNOFF_NETLIST)"
    }
    return [join $lines \n]
}

set folder [file join $env(SIGNOFF_DIR) loop]
file mkdir $folder

set channel [open [file join $folder step_bias_open.spice] w]
puts $channel [open_loop [read_text $env(SIGNOFF_NETLIST)]]
close $channel

# the deck after its title line gets the header and the cells
set deck [split [read_text [file join $root tb loop.spice]] \n]
set deck [linsert $deck 1 ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set channel [open [file join $folder loop.cir] w]
puts $channel [join $deck \n]
close $channel

set kit_osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc} {
    puts $channel "osdi '[file join $kit_osdi $model.osdi]'"
}
close $channel

cd $folder
set status [catch {exec ngspice -b loop.cir > loop.log 2>@1}]
cd $root
set log [read_text [file join $folder loop.log]]
if {$status} {
    fail "ngspice failed (see $folder/loop.log)"
}
if {[regexp -nocase -line {^\s*error\M.*$} $log line]} {
    fail "ngspice reported an error: [string trim $line]"
}

# the deck's figures and notes, as it printed them
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
        puts "$key = $value"
    } elseif {[string match "note: *" $line]} {
        puts $line
    }
}
