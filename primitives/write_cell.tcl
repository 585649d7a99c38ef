# Primitive cell writer

# The result of a primitive gives its ports, each as a layer and a point,
# and its devices as SPICE lines. The ports are labelled in their given
# order, and the layout and the subcircuit go to the same folder.
proc write_cell {cell result folder} {
    set ports [dict get $result ports]
    if {[dict size $ports] == 0} {
        error "write_cell: $cell has no ports"
    }

    # Label the ports
    set index 0
    dict for {net place} $ports {
        lassign $place layer px py
        set x [expr {round($px / 0.005)}]i
        set y [expr {round($py / 0.005)}]i
        box values $x $y $x $y
        label $net c $layer
        port make [incr index]
    }

    # Write the layout
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set unit [cif scale out]
    set width [expr {($bx2 - $bx1) * $unit}]
    set height [expr {($by2 - $by1) * $unit}]
    gds write [file join $folder $cell.gds]
    save [file join $folder $cell]

    # Write the subcircuit
    set file [open [file join $folder $cell.spice] w]
    puts $file "* $cell, written by primitives/write_cell.tcl"
    puts $file ""
    puts $file ".subckt $cell [dict keys $ports]"
    foreach line [dict get $result devices] {
        puts $file $line
    }
    puts $file ".ends"
    close $file
    return [list $width $height]
}
