# Finger merging of scripts/merge_fingers.tcl on small extracted cells

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts merge_fingers.tcl]

proc instances {case args} {
    global cases
    lassign [merge [read_lines [file join $cases $case]] $args] lines counts
    list [lsearch -all -inline -regexp $lines {^XM}] $counts
}

test merge-swapped {the mean junctions, with ad and as exchanged for the reversed finger} -body {
    instances extracted_merge.spice
} -result {{{XM0 d g s vss sg13_lv_nmos ad=3e-12 pd=1.2e-05 as=2.5e-12 ps=1e-05 w=5u l=0.13u pre_layout=0 rfmode=1 m=2} {XM1 d g s vss sg13_lv_nmos ad=1e-12 pd=4e-06 as=2e-12 ps=8e-06 w=4u l=0.13u pre_layout=0 rfmode=1}} {3 2 0}}

test merge-rf-fingers {three RF fingers in one, the replica apart, the dummy left out} -body {
    lassign [instances extracted_rf.spice] devices counts
    list [lmap device $devices {lrange $device 1 5}] [lindex [lindex $devices 0] end] $counts
} -result {{{d g s vss sg13_lv_nmos} {a a s vss sg13_lv_nmos}} m=3 {4 2 1}}

test merge-keep-rf {with rf kept, each RF finger stays an instance of its own} -body {
    lindex [instances extracted_rf.spice rf] 1
} -result {4 4 1}

test merge-keep-gate {a kept gate net keeps its fingers apart} -body {
    list [lindex [instances extracted_rf.spice g] 1] [lindex [instances extracted_rf.spice a] 1]
} -result {{4 4 1} {4 2 1}}

test merge-models {pmos fingers merge, an nmos on the same nets stays apart} -body {
    lassign [instances extracted_shunt.spice] devices counts
    list [lmap device $devices {list [lindex $device 5] [lindex $device end]}] $counts
} -result {{{sg13_lv_pmos m=3} {sg13_lv_nmos pre_layout=0} {sg13_lv_pmos pre_layout=0}} {5 3 0}}

test merge-other-lines {capacitors, other devices and the subcircuit lines are kept in order} -body {
    lassign [merge [read_lines [file join $cases extracted_rf.spice]] {}] lines
    lsearch -all -inline -regexp $lines {^[^X]|^X5 }
} -result {{* three RF fingers of m1 (one with source and drain swapped), a replica, a dummy} {* parallel fingers merged by scripts/merge_fingers.tcl} {.subckt tiny a d g s vss} {X5 g vss cap_cmim l=58u w=58u} {Cw0 d g 4.7e-15} {.ends tiny}}

test merge-cut {a netlist cut off mid-line is an error} -body {
    instances extracted_cut.spice
} -returnCodes error -match glob -result {garbled netlist *}

test merge-already {a finger that already carries m is an error} -body {
    instances extracted_merged.spice
} -returnCodes error -match glob -result {device line with m:*}

test merge-missing {a missing netlist is an error} -body {
    instances no_such_netlist.spice
} -returnCodes error -match glob -result {no extracted netlist *}

cleanupTests
