# Sensitivity variant of the amplifier: copies of design/lna.spice and of the
# sparam and noise decks under FOLDER, with a configuration that runs them
# usage: tclsh scripts/variant.tcl winding|pad|both|network|network_winding|esd|esd_network FOLDER [COIL]
# COIL sets the network's coil between pad and rfin in place of its default, for sizing it

set variants {winding pad both network network_winding esd esd_network}
lassign $argv variant folder coil_given
if {$variant ni $variants || $folder eq "" || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/variant.tcl [join $variants |] FOLDER \[COIL\]"
    exit 1
}
set winding [expr {$variant in {winding both network_winding}}]
set pad [expr {$variant in {pad both network network_winding esd esd_network}}]
set esd [expr {$variant in {esd esd_network}}]
set network [expr {$variant in {network network_winding esd_network}}]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file mkdir $folder

# top level: every coil at 25 GHz self-resonance, and a pad on rfin
# The input network puts the pad at the subcircuit's port and a coil between
# pad and rfin, so the pad, the coil and rfin form a 50 ohm low-pass section.
# With the kit's 2 kV ESD diodes (54 fF at the pad's bias) the pad itself
# takes 96 fF, so that 150 fF sit on the pad in all.
if {$esd} {
    set pad_lines {"xcpad pad vss cparasitic C=96f" "xesd_vdd vdd pad vss diodevdd_2kv"
        "xesd_vss vdd pad vss diodevss_2kv"}
    set coil 0.375n
} else {
    set pad_lines {"xcpad pad vss cparasitic C=100f"}
    set coil 0.25n
}
if {$coil_given ne ""} {
    if {!$network || ![regexp {^\d+(\.\d+)?[pn]$} $coil_given]} {
        puts stderr "variant: COIL is an inductance such as 0.4n, and only a network variant has a coil"
        exit 1
    }
    set coil $coil_given
}
if {!$network} {
    set pad_lines [string map {" pad " " rfin "} $pad_lines]
}
set coils 0
set pads 0
set ports 0
set lines {}
foreach line [split [read_file design/lna.spice] \n] {
    if {$winding && [regexp {^x\S+ \S+ \S+ ind_q10 l=\S+$} $line]} {
        append line " f_sr=25e9"
        incr coils
    }
    if {$network && $line eq ".subckt lna rfin rfout vdd vss lo"} {
        set line ".subckt lna pad rfout vdd vss lo"
        incr ports
    }
    if {$pad && $line eq ".ends lna"} {
        if {$network} {
            lappend lines "* pad and ESD, and the input network" {*}$pad_lines \
                "xlin pad rfin ind_q10 l=$coil"
        } else {
            lappend lines "* pad and ESD" {*}$pad_lines
        }
        incr pads
    }
    lappend lines $line
}
if {($winding && $coils != 5) || ($pad && $pads != 1) || ($network && $ports != 1)} {
    puts stderr "variant: design/lna.spice has $coils coils, $pads ends and $ports port lines, expected 5, 1 and 1"
    exit 1
}
write_file [file join $folder lna.spice] [join $lines \n]

# decks that include the copy
foreach bench {sparam noise} {
    set text [read_file tb/$bench.spice]
    set count [regsub -line {^\.include design/lna\.spice$} $text \
        ".include [file join $folder lna.spice]" text]
    if {$count != 1} {
        puts stderr "variant: tb/$bench.spice does not include design/lna.spice once"
        exit 1
    }
    write_file [file join $folder $bench.spice] $text
}

# The variant keeps the specification's corners and rows, and the project's cells
# and simulator options. Its own decks stand in for the sign-off ones.
set config [read_file signoff/lna.toml]
if {![regexp {\[spice\]\n(?:#[^\n]*\n)*options = "[^"]*"\n} $config spice]} {
    puts stderr "variant: signoff/lna.toml has no \[spice\] options"
    exit 1
}
regsub -all {#[^\n]*\n} $spice {} spice

# the drawn cells keep their layouts, so the variant runs on the extracted core too
set cells [regexp -all -inline {\[\[cell\]\]\n(?:[a-z_]+ = [^\n]*\n)+} $config]
if {![llength $cells]} {
    puts stderr "variant: signoff/lna.toml lists no drawn cell"
    exit 1
}
write_file [file join $folder lna.toml] "include = \"signoff/lna.limits.toml\"
name = \"lna-$variant\"

\[library\]
cells = \[\"cg_stage\", \"cas_stage\", \"sf_buffer\", \"bias_ref\", \"supply_decap\", \"step_bias\"\]
schematic = \"build/netlist/{cell}.spice\"

[join $cells \n]
$spice
\[\[bench\]\]
name = \"sparam\"
deck = \"[file join $folder sparam.spice]\"

\[\[bench\]\]
name = \"noise\"
deck = \"[file join $folder noise.spice]\"

\[\[bench\]\]
name = \"coil_q\"
deck = \"tb/coil_q.spice\"
"
