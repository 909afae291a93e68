# Which netlist a signoff run simulated, from the cells that its log names as schematics

set drawn_cells {cg_stage cas_stage}

# signoff names only the cells that ran from their schematics, and says "schematic" in its
# row status while any cell has no layout. A run that names no drawn cell was judged on
# the extracted core. schematic_cells is the log's list, "a, b, c".
proc drawn_netlist {schematic_cells} {
    set cells [split [string map {" " ""} $schematic_cells] ,]
    foreach cell $::drawn_cells {
        if {$cell in $cells} {
            return schematic
        }
    }
    return "extracted core"
}

# The same from the cells.spice that signoff writes into a run folder, where each drawn
# cell's block begins "* CELL, extracted by ..." when it came from its layout.
proc cells_netlist {text} {
    foreach cell $::drawn_cells {
        if {![regexp -line "^\\* $cell, extracted by " $text]} {
            return schematic
        }
    }
    return "extracted core"
}
