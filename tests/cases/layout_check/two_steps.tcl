# ABBA pair with the A centroid two 5 nm steps off
source [file join [file dirname [info script]] draw.tcl]
draw_case two_steps {
    set row [pair_row 0 {A B B A} 0.02]
    finish two_steps [list $row] [ring_around [dict get $row bbox]]
}
