# Pair without its ring, the B label left where the ring was
source [file join [file dirname [info script]] draw.tcl]
draw_case deleted_ring {
    set row [pair_row 0 {A B B A} 0]
    finish deleted_ring [list $row] [ring_around [dict get $row bbox] 1]
}
