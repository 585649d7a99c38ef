# Clean pair with no declaration
source [file join [file dirname [info script]] draw.tcl]
draw_case undeclared_pair {
    set row [pair_row 0 {A B B A} 0]
    finish undeclared_pair [list $row] [ring_around [dict get $row bbox]]
}
