# Drawn core of Limba: cg_stage and cas_stage, each written to build/gds/raw/CELL.gds
#
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Coordinates are in um, on the 5 nm grid. Devices come from the PDK's generators, and each
# device's size is the one line that draws it.

units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds/raw"}]
file mkdir $out

# painting helpers

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Via stack from metal `bottom` to metal `top` (1 to 7) over one box. Every metal covers the
# box, and each via is inset by what its upper metal must enclose.
proc stack {x0 y0 x1 y1 bottom top} {
    for {set m $bottom} {$m <= $top} {incr m} {
        rect metal$m $x0 $y0 $x1 $y1
    }
    set inset {0 0.06 0.06 0.06 0.06 0.35 0.0}
    for {set m $bottom} {$m < $top} {incr m} {
        set d [lindex $inset $m]
        rect via$m [expr {$x0 + $d}] [expr {$y0 + $d}] [expr {$x1 - $d}] [expr {$y1 - $d}]
    }
}

# RF strap: a bus on metal3 tied up to TopMetal2 (or to `top`) along its whole length
proc bus {x0 y0 x1 y1 {top 7}} {
    stack $x0 $y0 $x1 $y1 3 $top
}

# RF strap from a bus to a port: TopMetal1 and TopMetal2 with TopVia2 over the whole box
proc strap {x0 y0 x1 y1} {
    stack $x0 $y0 $x1 $y1 6 7
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc net_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc substrate_ring {x0 y0 x1 y1 width} {
    foreach b [list \
            [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
            [list $x0 [expr {$y1 - $width}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $width}] $y1] \
            [list [expr {$x1 - $width}] $y0 $x1 $y1]] {
        box values {*}$b
        sg13g2::subconn_draw
    }
}

proc place {name generator x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
}

# Resistor from the PDK generator, drawn upright with its lower-left poly corner at (x, y).
# The head contacts are only 0.16 um tall, so each head gets a larger Metal1 pad (M1.a, M1.d).
# Returns the pads as {bottom top}, each {x0 y0 x1 y1}.
proc resistor {name type x y w l} {
    place $name $type $x $y w $w l $l bar 0 vias 0 guard 0
    set head [expr {$type eq "rppd" ? 0.43 : 0.35}]
    set top [expr {$y + $l + 2 * $head}]
    set x1 [expr {$x + max($w, 0.6)}]
    set bottom_pad [list $x [expr {$y - 0.2}] $x1 [expr {$y + 0.3}]]
    set top_pad [list $x [expr {$top - 0.3}] $x1 [expr {$top + 0.2}]]
    rect metal1 {*}$bottom_pad
    rect metal1 {*}$top_pad
    return [list $bottom_pad $top_pad]
}

# MIM capacitor: top plate (first terminal) on TopMetal1 inset 0.8, bottom plate on Metal5.
# Sides above 30 um need wmax and lmax, or the generator cuts them down.
proc mim {name x y w l} {
    place $name cap_cmim $x $y w $w l $l wmax 80 lmax 80
    return [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $l + 1.2}]]
}

# MOS rows
#
# A row is a list of {name nf role ?w?}, left to right, with role rf, replica, gate_replica or
# dummy. Fingers are w wide unless the entry gives its own (a replica narrower than the row).
# The generator's cell is 0.3 + 0.51 nf wide and w + 0.74 tall, with the diffusion from 0.37
# to w + 0.37 and the source and drain strips at 0.51 um pitch (Metal2 at 0.05 to 0.25 within
# each pitch). Sources (even strips) of the rf cells go down to the source bus and drains (odd
# strips) up to the drain bus, both on metal3. A bus may reach over the ends of the fingers, and
# its Via2 then runs up the strips as far as the bus goes. A bus given as {low high shared} is a
# Metal2 plate that two rows share, and gets its Via2 from the caller.
#
# Rf cells are contacted on both gate ends. The top gate bar runs over the whole row, which is
# why the other cells have their gate contact at the bottom only. The bottom bars are joined to
# the top one by a Metal1 strap in each outer gap, between the last rf cell and the dummy, so
# both gate ends see metal. A replica has a gate of its own and a gate_replica shares the row's
# gate, so the bottom bar runs through it. Both are diode-connected.

set finger_l 0.13
set outer_gap 1.2
set inner_gap 0.8

proc cell_width {nf} { expr {0.3 + 0.51 * $nf} }

proc mos_row {x y w devices source_bus drain_bus} {
    global finger_l outer_gap inner_gap
    set row [dict create]

    # placement
    set previous ""
    foreach device $devices {
        lassign $device name nf role width
        if {$width eq ""} { set width $w }
        if {$previous ne ""} {
            set x [expr {$x + (($role eq "dummy" || $previous eq "dummy") ? $outer_gap : $inner_gap)}]
        }
        set topc [expr {$role eq "rf" ? 1 : 0}]
        place $name sg13_lv_nmos $x $y w $width l $finger_l nf $nf conn_gates 1 viagate 0 topc $topc botc 1
        dict set row $name [list $x [expr {$x + [cell_width $nf]}] $nf $role]
        set x [expr {$x + [cell_width $nf]}]
        set previous $role
    }

    # rf extent and gate straps
    set rf {}
    foreach device $devices {
        if {[lindex $device 2] eq "rf"} { lappend rf [lindex $device 0] }
    }
    set first [lindex [dict get $row [lindex $rf 0]] 0]
    set last [lindex [dict get $row [lindex $rf end]] 1]
    set left_strap [expr {$first - $outer_gap / 2 - 0.15}]
    set right_strap [expr {$last + $outer_gap / 2 - 0.15}]
    dict set row left_strap $left_strap
    dict set row right_strap $right_strap
    dict set row first $first
    dict set row last $last

    set bar_bottom [list [expr {$y + 0.045}] [expr {$y + 0.255}]]
    set bar_top [list [expr {$y + $w + 0.485}] [expr {$y + $w + 0.695}]]
    rect metal1 $left_strap [lindex $bar_top 0] [expr {$right_strap + 0.3}] [lindex $bar_top 1]
    foreach strap [list $left_strap $right_strap] {
        rect metal1 $strap [lindex $bar_bottom 0] [expr {$strap + 0.3}] [lindex $bar_top 1]
    }

    # bottom bars: each run of cells on the row's gate is joined, and the end runs reach the straps
    set run_start ""
    set index 0
    foreach device $devices {
        lassign $device name nf role
        lassign [dict get $row $name] x0 x1
        if {$role in {rf gate_replica}} {
            if {$run_start eq ""} {
                set run_start [expr {$name eq [lindex $rf 0] ? $left_strap : $x0 + 0.15}]
            }
            set next [lindex $devices [expr {$index + 1}] 2]
            if {$next ni {rf gate_replica}} {
                set run_end [expr {$name eq [lindex $rf end] ? $right_strap + 0.3 : $x1 - 0.15}]
                rect metal1 $run_start [lindex $bar_bottom 0] $run_end [lindex $bar_bottom 1]
                set run_start ""
            }
        }
        incr index
    }

    # source and drain strips to the buses
    lassign $source_bus source_low source_high source_shared
    lassign $drain_bus drain_low drain_high drain_shared
    foreach device $devices {
        lassign $device name nf role
        if {$role ne "rf"} continue
        set x0 [lindex [dict get $row $name] 0]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x0 + 0.05 + 0.51 * $k}]
            if {$k % 2 == 0} {
                set top [expr {max($y + 0.6, $source_high - 0.05)}]
                rect metal2 $sx [expr {$source_low + 0.05}] [expr {$sx + 0.2}] $top
                if {$source_shared eq ""} {
                    rect via2 $sx [expr {$source_low + 0.15}] [expr {$sx + 0.2}] [expr {$source_high - 0.1}]
                }
            } else {
                set bottom [expr {min($y + $w, $drain_low + 0.05)}]
                rect metal2 $sx $bottom [expr {$sx + 0.2}] [expr {$drain_high - 0.05}]
                if {$drain_shared eq ""} {
                    rect via2 $sx [expr {$drain_low + 0.1}] [expr {$sx + 0.2}] [expr {$drain_high - 0.15}]
                }
            }
        }
    }

    # dummies: source, drain and gate shorted on Metal1
    foreach device $devices {
        lassign $device name nf role
        if {$role ne "dummy"} continue
        lassign [dict get $row $name] x0 x1
        rect metal1 $x0 $y $x1 [expr {$y + $w + 0.3}]
    }

    # replicas: diode-connected, drain strip to the bottom gate bar
    foreach device $devices {
        lassign $device name nf role
        if {$role ni {replica gate_replica}} continue
        set x0 [lindex [dict get $row $name] 0]
        rect metal1 [expr {$x0 + 0.53}] [expr {$y + 0.045}] [expr {$x0 + 0.79}] [expr {$y + 0.44}]
    }
    return $row
}

# Replica strips: Metal2 from strip k of a one-finger cell down to y_end, or up to it
proc strip_down {row name k y y_end} {
    set sx [expr {[lindex [dict get $row $name] 0] + 0.05 + 0.51 * $k}]
    rect metal2 $sx $y_end [expr {$sx + 0.2}] [expr {$y + 0.6}]
    return $sx
}

proc strip_up {row name k y y_end} {
    set sx [expr {[lindex [dict get $row $name] 0] + 0.05 + 0.51 * $k}]
    rect metal2 $sx [expr {$y + 0.6}] [expr {$sx + 0.2}] $y_end
    return $sx
}

# PMOS shunts
#
# A shunt is one generator cell of nf fingers, each w wide. The pmos cell is 0.92 + 0.51 nf wide
# (its n-well reaches 0.31 past the diffusion) and w + 0.74 tall, with the source and drain
# strips at 0.36 + 0.51 k from its left edge and Metal2 on them from 0.4 to w + 0.34. A band
# 0.2 um below the cell and one 0.2 um above it each hold a Metal2 plate under metal3, with
# Via2 over the plate. Drain strips (odd) run to the band on drain_side (bottom or top) and
# source strips (even) to the other, which also holds the well's ntap, tied to its plate by
# Via1. Both gate ends are contacted, and a Metal1 strap 0.3 um left of the cell joins the bars.
# The shunt is placed by the outer edge of its drain band (edge), so that it grows away from
# the node it switches. Returns the cell's width and the drain band, source band and gate
# strap, each {x0 y0 x1 y1}.

proc pmos_width {nf} { expr {0.92 + 0.51 * $nf} }

proc shunt {name x edge w nf drain_side drain_height source_height} {
    global finger_l
    set width [pmos_width $nf]
    set x1 [expr {$x + $width}]
    if {$drain_side eq "bottom"} {
        set y [expr {$edge + $drain_height + 0.2}]
    } else {
        set y [expr {$edge - $drain_height - 0.94 - $w}]
    }
    set top [expr {$y + $w + 0.74}]
    place $name sg13_lv_pmos $x $y w $w l $finger_l nf $nf conn_gates 1 viagate 0 topc 1 botc 1

    # bands
    if {$drain_side eq "bottom"} {
        set drain [list $x [expr {$y - 0.2 - $drain_height}] $x1 [expr {$y - 0.2}]]
        set source [list $x [expr {$top + 0.2}] $x1 [expr {$top + 0.2 + $source_height}]]
        set tap_y [expr {$top + 0.35}]
        set well [list $x [expr {$y + 0.06}] $x1 [expr {$tap_y + 0.61}]]
    } else {
        set drain [list $x [expr {$top + 0.2}] $x1 [expr {$top + 0.2 + $drain_height}]]
        set source [list $x [expr {$y - 0.2 - $source_height}] $x1 [expr {$y - 0.2}]]
        set tap_y [expr {$y - 0.65}]
        set well [list $x [expr {$tap_y - 0.31}] $x1 [expr {$y + $w + 0.68}]]
    }
    foreach band [list $drain $source] {
        lassign $band bx0 by0 bx1 by1
        rect metal2 $bx0 $by0 $bx1 $by1
        rect metal3 $bx0 $by0 $bx1 $by1
        rect via2 [expr {$bx0 + 0.1}] [expr {$by0 + 0.1}] [expr {$bx1 - 0.1}] [expr {$by1 - 0.1}]
    }

    # strips to their bands
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + 0.36 + 0.51 * $k}]
        set band [expr {$k % 2 ? $drain : $source}]
        if {[lindex $band 1] < $y} {
            rect metal2 $sx [lindex $band 1] [expr {$sx + 0.2}] [expr {$y + 0.6}]
        } else {
            rect metal2 $sx [expr {$y + $w}] [expr {$sx + 0.2}] [lindex $band 3]
        }
    }

    # ntap and well
    box values [expr {$x + 0.31}] $tap_y [expr {$x1 - 0.31}] [expr {$tap_y + 0.3}]
    paint nsc
    box grow c 0.07
    paint nsd
    rect metal1 [expr {$x + 0.26}] [expr {$tap_y - 0.05}] [expr {$x1 - 0.26}] [expr {$tap_y + 0.35}]
    rect via1 [expr {$x + 0.31}] $tap_y [expr {$x1 - 0.31}] [expr {$tap_y + 0.3}]
    rect nwell {*}$well

    # gate bars and strap
    set bar_end [expr {$x + 0.46 + 0.51 * $nf}]
    set strap [list [expr {$x - 0.6}] [expr {$y + 0.045}] [expr {$x - 0.3}] [expr {$y + $w + 0.695}]]
    rect metal1 [expr {$x - 0.6}] [expr {$y + 0.045}] $bar_end [expr {$y + 0.255}]
    rect metal1 [expr {$x - 0.6}] [expr {$y + $w + 0.485}] $bar_end [expr {$y + $w + 0.695}]
    rect metal1 {*}$strap
    return [dict create width $width drain $drain source $source gate $strap]
}

# Shunt driver: an inverter from lo to the shunts' gates, with Mdp (2 um) in its own n-well
# beside an ntap on the left and Mdn (1 um) beside a substrate tie on the right. Mdn's source
# is the low rail sg, so it stays off the tie, which is vss. The gates share a Metal1 bar along
# the bottom. Returns the vdd tie and the vss tie (Metal1), the lo pad, the output bar and
# Mdn's source strip (Metal2), each {x0 y0 x1 y1}.

proc driver {x y} {
    global finger_l

    # ntap and Mdp
    box values [expr {$x + 0.31}] [expr {$y + 0.5}] [expr {$x + 0.61}] [expr {$y + 2.2}]
    paint nsc
    box grow c 0.07
    paint nsd
    rect metal1 [expr {$x + 0.26}] [expr {$y + 0.45}] [expr {$x + 0.66}] [expr {$y + 2.25}]
    place Mdp sg13_lv_pmos [expr {$x + 1.0}] $y w 2 l $finger_l nf 1 viagate 0 topc 0 botc 1
    rect nwell $x [expr {$y + 0.06}] [expr {$x + 2.43}] [expr {$y + 2.68}]
    rect metal1 [expr {$x + 0.66}] [expr {$y + 1.0}] [expr {$x + 1.31}] [expr {$y + 1.6}]

    # Mdn and substrate tie
    place Mdn sg13_lv_nmos [expr {$x + 3.5}] $y w 1 l $finger_l nf 1 viagate 0 topc 0 botc 1
    box values [expr {$x + 4.81}] [expr {$y + 0.4}] [expr {$x + 5.11}] [expr {$y + 1.9}]
    sg13g2::subconn_draw

    # gate bar and lo pad
    rect metal1 [expr {$x + 1.585}] [expr {$y + 0.045}] [expr {$x + 4.035}] [expr {$y + 0.255}]
    rect metal1 [expr {$x + 2.5}] [expr {$y - 0.45}] [expr {$x + 3.0}] [expr {$y + 0.255}]
    set lo [list [expr {$x + 2.5}] [expr {$y - 0.45}] [expr {$x + 3.0}] [expr {$y + 0.05}]]
    rect metal2 {*}$lo
    rect via1 [expr {$x + 2.5}] [expr {$y - 0.45}] [expr {$x + 3.0}] [expr {$y + 0.05}]

    # output: Mdp's right strip and Mdn's left strip, joined above the cells
    set out [list [expr {$x + 1.87}] [expr {$y + 2.9}] [expr {$x + 3.75}] [expr {$y + 3.2}]]
    rect metal2 [expr {$x + 1.87}] [expr {$y + 2.0}] [expr {$x + 2.07}] [expr {$y + 3.2}]
    rect metal2 [expr {$x + 3.55}] [expr {$y + 1.0}] [expr {$x + 3.75}] [expr {$y + 3.2}]
    rect metal2 {*}$out

    return [dict create vdd [list [expr {$x + 0.26}] [expr {$y + 0.45}] [expr {$x + 0.66}] [expr {$y + 2.25}]] \
                vss [list [expr {$x + 4.81}] [expr {$y + 0.35}] [expr {$x + 5.11}] [expr {$y + 1.95}]] \
                lo $lo out $out \
                sg [list [expr {$x + 4.06}] [expr {$y + 0.4}] [expr {$x + 4.26}] [expr {$y + 1.34}]]]
}

# ---------------------------------------------------------------------------
# cg_stage: rfin d1 x ib vdd vss lo sg

load cg_stage
box values 0 0 0 0

set width 86.0
set height 84.0
substrate_ring 0 0 $width $height 1.0

# M1 row with Mr1 in its middle, at the lower right so that both straps are short. Each bus
# reaches 1 um over the ends of the fingers to take more Via2 on every strip.
set row_y 9.0
set source_bus {3.6 10.4}
set drain_bus {13.4 20.4}
set row [mos_row 62.4 $row_y 5 {
    {dummy_left 1 dummy} {M1a 10 rf} {Mr1 1 replica} {M1b 10 rf} {dummy_right 1 dummy}
} $source_bus $drain_bus]
set first [dict get $row first]
set last [dict get $row last]
bus $first [lindex $source_bus 0] $last [lindex $source_bus 1]
bus $first [lindex $drain_bus 0] $last [lindex $drain_bus 1]

# dummies to the ring
foreach name {dummy_left dummy_right} {
    lassign [dict get $row $name] x0 x1
    rect metal1 $x0 0.5 $x1 $row_y
}

# rfin strap down to the bottom edge, d1 strap to the right edge
strap $first 0 $last [lindex $source_bus 0]
pin rfin metal7 $first 0 $last 2.0
strap $last [lindex $drain_bus 0] $width [lindex $drain_bus 1]
pin d1 metal7 [expr {$width - 2.0}] [lindex $drain_bus 0] $width [lindex $drain_bus 1]

# Mr1 source resistor, 20 times Ls's DC resistance
set Rr1 [resistor Rr1 rppd 57.0 4.0 0.5 0.52]
set sr1_x [strip_down $row Mr1 0 $row_y 2.6]
rect metal3 57.0 2.6 [expr {$sr1_x + 0.2}] 3.2
rect via2 $sr1_x 2.65 [expr {$sr1_x + 0.2}] 3.15
lassign [lindex $Rr1 0] px0 py0 px1 py1
stack $px0 2.6 $px1 $py1 1 3
lassign [lindex $Rr1 1] px0 py0 px1 py1
rect metal1 $px0 $py0 58.5 $py1
rect metal1 58.2 0.5 58.5 $py1

# ib: Mr1 drain down and out to the left edge, up to Rg1
set ib_x [strip_down $row Mr1 1 $row_y 1.6]
rect metal2 0 1.6 [expr {$ib_x + 0.2}] 1.9
pin ib metal2 0 1.6 1.0 1.9
set Rg1 [resistor Rg1 rppd 60.0 16.0 0.5 0.7]
lassign [lindex $Rg1 0] px0 py0 px1 py1
rect metal2 60.05 1.6 60.35 $py1
rect via1 60.1 [expr {$py0 + 0.05}] 60.35 [expr {$py1 - 0.05}]

# g1: left strap to Rg1 and up to Cg1's top plate, which is reached from the side because
# the stack must stay off the plate's Metal5 (vss)
set strap [dict get $row left_strap]
lassign [lindex $Rg1 1] px0 py0 px1 py1
rect metal1 $px0 $py0 [expr {$strap + 0.3}] $py1
rect metal1 [expr {$strap - 1.2}] [expr {$row_y + 5.5}] [expr {$strap + 0.3}] 24.6
net_label g1 metal1 $strap [expr {$py1 + 1.0}] [expr {$strap + 0.3}] [expr {$py1 + 1.5}]
set Cg1 [mim Cg1 2.0 22.0 58 58]
stack 61.7 20.5 [expr {$strap + 0.3}] 24.6 1 5
stack 61.7 22.2 [expr {$strap + 0.3}] 24.6 5 6
rect metal6 58.0 22.2 [expr {$strap + 0.3}] 24.6

# Cg1 bottom plate to the top ring
lassign $Cg1 cx0 cy0 cx1 cy1
rect metal5 30.0 $cy1 34.0 [expr {$height - 0.1}]
stack 30.0 [expr {$height - 0.95}] 34.0 [expr {$height - 0.1}] 1 5

# drain damping: Rd1 from d1 to x, Rd2 from x to vdd, stacked up the right side
set res_x 81.5
set Rd1 [resistor Rd1 rppd $res_x 22.5 1.0 37.50]
lassign [lindex $Rd1 0] px0 py0 px1 py1
stack $res_x [lindex $drain_bus 0] [expr {$res_x + 2.2}] [lindex $drain_bus 1] 1 7
rect metal1 $res_x [lindex $drain_bus 1] $px1 $py1
lassign [lindex $Rd1 1] ax0 ay0 ax1 ay1
set Rd2 [resistor Rd2 rppd $res_x [expr {$ay1 + 2.8}] 2.0 2.33]
lassign [lindex $Rd2 0] bx0 by0 bx1 by1
rect metal1 $ax0 $ay0 $bx1 $by1
stack $res_x [expr {$ay1 - 0.5}] [expr {$res_x + 2.2}] [expr {$ay1 + 2.0}] 1 7
rect metal7 $res_x [expr {$ay1 - 0.5}] $width [expr {$ay1 + 2.0}]
pin x metal7 [expr {$width - 2.0}] [expr {$ay1 - 0.5}] $width [expr {$ay1 + 2.0}]
lassign [lindex $Rd2 1] px0 py0 px1 py1
stack $res_x $py0 [expr {$res_x + 2.2}] [expr {$py0 + 2.5}] 1 7
rect metal7 $res_x $py0 $width [expr {$py0 + 2.5}]
pin vdd metal7 [expr {$width - 2.0}] $py0 $width [expr {$py0 + 2.5}]
set x_strap [list [expr {$ay1 - 0.5}] [expr {$ay1 + 2.0}]]
set vdd_strap [list $py0 [expr {$py0 + 2.5}]]

# Gain-step shunts between Cg1 and Rd1: Msd1 on the d1 bus, Msx under the x strap, and
# their driver between them. Both sources go left to a vdd spine that meets the vdd strap.
set shunt_x 70.5
set spine {65.8 68.3}
set Msd1 [shunt Msd1 $shunt_x [expr {[lindex $drain_bus 1] + 0.2}] 2.5 2 bottom 2.0 2.5]
set Msx [shunt Msx $shunt_x [lindex $x_strap 1] 3 4 top 2.5 2.5]

# d1: the drain band's metal3 down into the bus
lassign [dict get $Msd1 drain] bx0 by0 bx1 by1
rect metal3 $bx0 [lindex $drain_bus 1] $bx1 $by1

# x: the drain band up to TopMetal2 and strapped to Rd1's upper head
lassign [dict get $Msx drain] bx0 by0 bx1 by1
bus $bx0 $by0 $bx1 $by1
strap $bx1 $by0 $res_x $by1

# vdd: sources to the spine, the spine up to the vdd strap and along it to Rd2
lassign $spine spine_x0 spine_x1
foreach name {Msd1 Msx} {
    lassign [dict get [set $name] source] bx0 by0 bx1 by1
    bus $spine_x0 $by0 $bx1 $by1
}
bus $spine_x0 [lindex [dict get $Msd1 source] 1] $spine_x1 [lindex $vdd_strap 1]
strap $spine_x0 [lindex $vdd_strap 0] $res_x [lindex $vdd_strap 1]

# driver: vdd from the spine, vss and lo out through the right edge over Rd1's body
set driver_y 36.0
set drv [driver $shunt_x $driver_y]
lassign [dict get $drv vdd] vx0 vy0 vx1 vy1
rect metal1 [expr {$spine_x0 + 0.5}] [expr {$vy0 + 0.55}] $vx1 [expr {$vy0 + 1.55}]
stack [expr {$spine_x0 + 0.5}] [expr {$vy0 + 0.25}] [expr {$spine_x1 - 0.5}] [expr {$vy0 + 1.85}] 1 3
lassign [dict get $drv vss] vx0 vy0 vx1 vy1
rect via1 $vx0 [expr {$vy0 + 0.65}] $vx1 [expr {$vy0 + 1.15}]
rect metal2 $vx0 [expr {$vy0 + 0.65}] [expr {$width - 0.1}] [expr {$vy0 + 1.15}]
rect via1 [expr {$width - 0.9}] [expr {$vy0 + 0.65}] [expr {$width - 0.1}] [expr {$vy0 + 1.15}]
lassign [dict get $drv lo] lx0 ly0 lx1 ly1
rect metal2 $lx0 $ly0 $width [expr {$ly0 + 0.4}]
pin lo metal2 [expr {$width - 1.0}] $ly0 $width [expr {$ly0 + 0.4}]

# sg: Mdn's source up to metal3 and out to the right edge, between lo and vss
lassign [dict get $drv sg] sx0 sy0 sx1 sy1
rect via2 $sx0 [expr {$sy0 + 0.1}] $sx1 [expr {$sy0 + 0.5}]
rect metal3 $sx0 [expr {$sy0 + 0.1}] $width [expr {$sy0 + 0.5}]
pin sg metal3 [expr {$width - 1.0}] [expr {$sy0 + 0.1}] $width [expr {$sy0 + 0.5}]

# shunt_g: a Metal2 line down the gate straps, from Msd1's to Msx's, and over to the driver
set gate_x0 [lindex [dict get $Msd1 gate] 0]
rect metal2 $gate_x0 [lindex [dict get $Msd1 gate] 1] [expr {$gate_x0 + 0.3}] [lindex [dict get $Msx gate] 3]
foreach name {Msd1 Msx} {
    rect via1 {*}[dict get [set $name] gate]
}
lassign [dict get $drv out] ox0 oy0 ox1 oy1
rect metal2 $gate_x0 $oy0 $ox1 $oy1

pin vss metal1 0 40.0 1.0 44.0

select top cell
gds write $out/cg_stage.gds

# ---------------------------------------------------------------------------
# cas_stage: x o2 ldp ib ib_g3 vdd vss lo sg

load cas_stage
box values 0 0 0 0

set width 98.0
set height 80.0
substrate_ring 0 0 $width $height 1.0

# M3's row with Mr3 in its middle, and M2's row with Mr2 in its middle under it
set m2_y 9.0
set m3_y 24.0
set vss_bus {3.5 10.4}
set mid_bus {19.5 23.0 shared}
set o2_bus {27.0 33.0}
set m3 [mos_row 9.0 $m3_y 4 {
    {m3_dummy_left 1 dummy} {M3a 12 rf} {M3b 12 rf} {M3c 12 rf} {M3d 12 rf}
    {Mr3 1 gate_replica 3} {M3e 12 rf} {M3f 12 rf} {M3g 12 rf} {M3h 12 rf}
    {m3_dummy_right 1 dummy}
} $mid_bus $o2_bus]
set m2 [mos_row 31.68 $m2_y 9 {
    {m2_dummy_left 1 dummy} {M2a 10 rf} {Mr2 1 replica} {M2b 10 rf} {m2_dummy_right 1 dummy}
} $vss_bus $mid_bus]
set m3_first [dict get $m3 first]
set m3_last [dict get $m3 last]

# buses; the vss bus also takes M2's dummies and Mr2's source
set vss_left [lindex [dict get $m2 m2_dummy_left] 0]
set vss_right [lindex [dict get $m2 m2_dummy_right] 1]
bus $vss_left [lindex $vss_bus 0] $vss_right [lindex $vss_bus 1]
# mid stops at TopMetal1: two TopMetal2 lines this long must be 5 um apart (TM2.bR)
bus $m3_first [lindex $mid_bus 0] $m3_last [lindex $mid_bus 1] 6
# M2's drains and M3's sources meet on one Metal2 plate, so no two strips end closer than the
# spacing rule. The plate runs on past the bus on the left to carry the label.
rect metal2 [expr {$m3_first - 1.0}] [lindex $mid_bus 0] $m3_last [lindex $mid_bus 1]
rect via2 [expr {$m3_first + 0.1}] [expr {[lindex $mid_bus 0] + 0.1}] [expr {$m3_last - 0.1}] [expr {[lindex $mid_bus 1] - 0.1}]
net_label mid metal2 [expr {$m3_first - 0.9}] [expr {[lindex $mid_bus 0] + 0.1}] [expr {$m3_first - 0.4}] [expr {[lindex $mid_bus 0] + 0.6}]
bus $m3_first [lindex $o2_bus 0] $m3_last [lindex $o2_bus 1]
foreach name {m2_dummy_left m2_dummy_right} {
    lassign [dict get $m2 $name] x0 x1
    rect metal1 $x0 [lindex $vss_bus 0] $x1 $m2_y
    stack $x0 [expr {[lindex $vss_bus 0] + 0.2}] $x1 [expr {$m2_y - 0.2}] 1 3
}
set mr2_source [strip_down $m2 Mr2 0 $m2_y [expr {[lindex $vss_bus 0] + 0.05}]]
rect via2 $mr2_source [expr {[lindex $vss_bus 0] + 0.15}] [expr {$mr2_source + 0.2}] [expr {[lindex $vss_bus 1] - 0.1}]

# vss: the bus to the bottom edge, and to the ring
strap $vss_left 0 $vss_right [lindex $vss_bus 0]
pin vss metal7 $vss_left 0 $vss_right 2.0
rect metal3 [expr {$vss_left + 4.0}] 0.1 [expr {$vss_left + 7.0}] [lindex $vss_bus 0]
stack [expr {$vss_left + 4.0}] 0.1 [expr {$vss_left + 7.0}] 0.9 1 3

# M3's dummies to the ring on metal3, with the via stack beside each dummy, clear of its own vias
set tie_low [expr {$m3_y + 1.0}]
set tie_high [expr {$m3_y + 3.0}]
lassign [dict get $m3 m3_dummy_left] x0 x1
rect metal1 [expr {$x0 - 1.3}] $tie_low $x0 $tie_high
stack [expr {$x0 - 1.3}] $tie_low [expr {$x0 - 0.3}] $tie_high 1 3
rect metal3 0.1 $tie_low [expr {$x0 - 0.3}] $tie_high
stack 0.1 $tie_low 0.9 $tie_high 1 3
lassign [dict get $m3 m3_dummy_right] x0 x1
rect metal1 $x1 $tie_low [expr {$x1 + 1.3}] $tie_high
stack [expr {$x1 + 0.3}] $tie_low [expr {$x1 + 1.3}] $tie_high 1 3
rect metal3 [expr {$x1 + 0.3}] $tie_low [expr {$width - 0.1}] $tie_high
stack [expr {$width - 0.9}] $tie_low [expr {$width - 0.1}] $tie_high 1 3

# Substrate tie between the rows, under the mid plate, so that no part of M3's row is more
# than 20 um from a tie (LU.b). Its ends join the tie of each dummy.
box values [expr {$m3_first - 3.3}] 20.2 [expr {$m3_last + 3.3}] 21.2
sg13g2::subconn_draw
lassign [dict get $m3 m3_dummy_left] x0 x1
rect metal1 [expr {$x0 - 1.3}] 20.2 [expr {$x0 - 0.3}] $tie_high
lassign [dict get $m3 m3_dummy_right] x0 x1
rect metal1 [expr {$x1 + 0.3}] 20.2 [expr {$x1 + 1.3}] $tie_high

# ib: Mr2 drain down and out to the left edge, up to Rb2
set ib_x [strip_down $m2 Mr2 1 $m2_y 2.2]
rect metal2 0 2.2 [expr {$ib_x + 0.2}] 2.5
pin ib metal2 0 2.2 1.0 2.5
set Rb2 [resistor Rb2 rppd 3.0 3.2 0.5 36.0]
lassign [lindex $Rb2 0] px0 py0 px1 py1
rect metal2 3.1 2.2 3.4 $py1
rect via1 3.15 [expr {$py0 + 0.05}] 3.4 [expr {$py1 - 0.05}]

# g2: M2's top gate bar out to the left, up to Rb2 and Cc's bottom plate
set strap [dict get $m2 left_strap]
set bar_low [expr {$m2_y + 9 + 0.485}]
rect metal1 6.0 $bar_low $strap [expr {$bar_low + 0.21}]
# The 1.5 um line ends 0.24 um short of M2's left dummy, whose Metal1 runs beside it for 1.1 um:
# a line over 0.3 um wide with a run over 1.0 um needs 0.22 um (M1.e). Only the 0.21 um bar
# goes on past the dummy.
set dummy_x0 [lindex [dict get $m2 m2_dummy_left] 0]
rect metal1 5.5 [expr {$bar_low - 1.3}] [expr {$dummy_x0 - 0.24}] [expr {$bar_low + 0.21}]
lassign [lindex $Rb2 1] px0 py0 px1 py1
rect metal1 5.5 [expr {$bar_low - 1.3}] 6.5 $py1
rect metal1 $px0 $py0 6.3 $py1
net_label g2 metal1 6.0 [expr {$bar_low + 1.0}] 6.3 [expr {$bar_low + 2.0}]
set Cc [mim Cc 3.0 41.0 31.3 31.3]
stack 5.0 36.0 7.5 40.3 1 5
rect metal5 5.0 38.0 7.5 42.0

# x: Cc's top plate to the left edge on TopMetal1
rect metal6 0 55.0 4.5 59.0
pin x metal6 0 55.0 2.0 59.0

# Cvdd: top plate out to the top edge, bottom plate to the top ring
set Cvdd [mim Cvdd 42.0 41.0 25 25]
lassign $Cvdd cx0 cy0 cx1 cy1
rect metal6 50.0 [expr {$cy1 - 1.0}] 54.0 $height
pin vdd metal6 50.0 [expr {$height - 2.0}] 54.0 $height
rect metal5 58.0 $cy1 62.0 [expr {$height - 0.1}]
stack 58.0 [expr {$height - 0.95}] 62.0 [expr {$height - 0.1}] 1 5

# ib_g3: M3's right gate strap up past the o2 bus to Cg3's top plate, and out to the right edge
set strap [dict get $m3 right_strap]
set Cg3 [mim Cg3 70.0 41.0 25 25]
lassign $Cg3 cx0 cy0 cx1 cy1
rect metal1 $strap [expr {$m3_y + 4.4}] [expr {$strap + 0.3}] 39.3
rect metal1 $strap [expr {$m3_y + 4.9}] [expr {$strap + 1.5}] 37.0
stack [expr {$strap - 0.6}] 35.0 [expr {$strap + 2.0}] 39.3 1 6
rect metal6 [expr {$strap - 0.6}] 37.0 [expr {$cx0 + 4.0}] 43.0
rect metal6 [expr {$cx1 - 2.0}] 50.0 $width 54.0
pin ib_g3 metal6 [expr {$width - 2.0}] 50.0 $width 54.0
rect metal5 85.0 $cy1 89.0 [expr {$height - 0.1}]
stack 85.0 [expr {$height - 0.95}] 89.0 [expr {$height - 0.1}] 1 5

# M3's gate stack: Mr3's source (s3) up over the o2 bus and across to Rst, Rst down to Mb3
set s3_x 75.0
set Rst [resistor Rst rppd $s3_x 9.0 0.5 1.0]
set mr3_source [strip_up $m3 Mr3 0 $m3_y 34.3]
rect metal2 $mr3_source 34.0 [expr {$s3_x + 0.35}] 34.3
lassign [lindex $Rst 1] px0 py0 px1 py1
rect metal2 [expr {$s3_x + 0.05}] $py0 [expr {$s3_x + 0.35}] 34.3
rect via1 [expr {$s3_x + 0.1}] [expr {$py0 + 0.05}] [expr {$s3_x + 0.35}] [expr {$py1 - 0.05}]
net_label s3 metal2 [expr {$s3_x + 0.05}] 30.0 [expr {$s3_x + 0.35}] 30.5

# Mb3: diode from b3 to vss, its drain strip under Rst's lower head, its source to the ring
set mb3_x [expr {$s3_x - 0.5}]
set mb3_y 2.0
place Mb3 sg13_lv_nmos $mb3_x $mb3_y w 4 l $finger_l nf 1 conn_gates 1 viagate 0 topc 0 botc 1
rect metal1 [expr {$mb3_x + 0.53}] [expr {$mb3_y + 0.045}] [expr {$mb3_x + 0.79}] [expr {$mb3_y + 0.44}]
lassign [lindex $Rst 0] px0 py0 px1 py1
rect metal2 [expr {$mb3_x + 0.56}] [expr {$mb3_y + 4.0}] [expr {$mb3_x + 0.76}] $py1
rect via1 [expr {$mb3_x + 0.56}] [expr {$py0 + 0.05}] [expr {$mb3_x + 0.76}] [expr {$py1 - 0.05}]
rect metal2 [expr {$mb3_x + 0.05}] 0.2 [expr {$mb3_x + 0.25}] [expr {$mb3_y + 0.6}]
stack [expr {$mb3_x - 0.45}] 0.2 [expr {$mb3_x + 0.25}] 0.8 1 2

# o2 strap to the right edge, Rd3 from o2 to ldp above the bus
strap $m3_last [lindex $o2_bus 0] $width [lindex $o2_bus 1]
pin o2 metal7 [expr {$width - 2.0}] [lindex $o2_bus 0] $width [lindex $o2_bus 1]
set Rd3 [resistor Rd3 rppd 52.0 35.5 10.0 0.6]
lassign [lindex $Rd3 0] px0 py0 px1 py1
stack 55.0 30.0 59.0 [lindex $o2_bus 1] 1 7
rect metal1 55.0 [lindex $o2_bus 1] 59.0 $py1
lassign [lindex $Rd3 1] px0 py0 px1 py1
rect metal1 $px0 $py0 $px1 39.4
stack $px0 36.9 $px1 39.4 1 7
rect metal7 $px0 36.9 $width 39.4
pin ldp metal7 [expr {$width - 2.0}] 36.9 $width 39.4

# Gain-step shunt on the o2 bus, left of Mr3's source line, with its driver beside it. The
# source band runs under Cc and Cvdd on metal3 to metal5 and meets a tab from Cvdd's top plate.
set Mso2 [shunt Mso2 17.0 [expr {[lindex $o2_bus 1] + 0.2}] 3.2 22 bottom 0.7 2.0]
lassign [dict get $Mso2 drain] bx0 by0 bx1 by1
rect metal3 $bx0 [lindex $o2_bus 1] $bx1 $by1

# driver: vdd from the source band, vss and lo out through the left edge under it
set drv [driver 9.5 35.0]
lassign [dict get $drv vdd] vx0 vy0 vx1 vy1
lassign [dict get $Mso2 source] bx0 by0 bx1 by1
stack $vx0 $by0 47.0 $by1 3 5
rect metal1 $vx0 $vy1 $vx1 [expr {$by0 + 0.8}]
stack $vx0 [expr {$by0 + 0.05}] $vx1 [expr {$by0 + 0.8}] 1 3
lassign $Cvdd cx0 cy0 cx1 cy1
rect metal6 43.0 $by0 47.0 [expr {$cy0 + 1.5}]
stack 43.0 $by0 47.0 $by1 5 6
lassign [dict get $drv vss] vx0 vy0 vx1 vy1
set vss_y [expr {$vy0 - 1.55}]
rect metal1 $vx0 $vss_y $vx1 $vy0
rect via1 $vx0 $vss_y $vx1 [expr {$vss_y + 0.45}]
rect metal2 0.1 $vss_y $vx1 [expr {$vss_y + 0.45}]
rect via1 0.1 $vss_y 0.9 [expr {$vss_y + 0.45}]
lassign [dict get $drv lo] lx0 ly0 lx1 ly1
rect metal2 0 $ly0 $lx1 [expr {$ly0 + 0.4}]
pin lo metal2 0 $ly0 1.0 [expr {$ly0 + 0.4}]

# sg: Mdn's source strip extended down below the cell and out to the left edge on metal3, just
# above lo. Metal3 at the strip's own height would be too close to the g2 stack under Cc.
lassign [dict get $drv sg] sx0 sy0 sx1 sy1
rect metal2 $sx0 [expr {$ly0 + 0.5}] $sx1 $sy0
rect via2 $sx0 [expr {$ly0 + 0.5}] $sx1 [expr {$ly0 + 0.9}]
rect metal3 0 [expr {$ly0 + 0.5}] $sx1 [expr {$ly0 + 0.9}]
pin sg metal3 0 [expr {$ly0 + 0.5}] 1.0 [expr {$ly0 + 0.9}]

# shunt_g: the driver's output over to Mso2's gate strap
lassign [dict get $Mso2 gate] gx0 gy0 gx1 gy1
lassign [dict get $drv out] ox0 oy0 ox1 oy1
rect metal2 $ox0 $oy0 $gx1 $oy1
rect metal2 $gx0 $gy0 $gx1 $oy1
rect via1 $gx0 $gy0 $gx1 $gy1

select top cell
gds write $out/cas_stage.gds

quit -noprompt
