# ABBA pair with the A centroid one 5 nm step off
source [file join [file dirname [info script]] draw.tcl]
draw_case one_step {
    set row [pair_row 0 {A B B A} 0.01]
    finish one_step [list $row] [ring_around [dict get $row bbox]]
}
