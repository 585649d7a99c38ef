# AABB pair, its centroids two islands apart
source [file join [file dirname [info script]] draw.tcl]
draw_case off_centre {
    set row [pair_row 0 {A A B B} 0]
    finish off_centre [list $row] [ring_around [dict get $row bbox]]
}
