# Clean ABBA pair
source [file join [file dirname [info script]] draw.tcl]
draw_case clean_pair {
    set row [pair_row 0 {A B B A} 0]
    finish clean_pair [list $row] [ring_around [dict get $row bbox]]
}
