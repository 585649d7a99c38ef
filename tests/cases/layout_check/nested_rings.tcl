# Pair inside an inner and an outer ring on B, with or without the inner one
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
set inner_dry [expr {$cell eq "inner_ring_deleted"}]
draw_case $cell {
    set row [pair_row 0 {A B B A} 0]
    set inner [ring_around [dict get $row bbox] $inner_dry]
    set outer [ring_around [dict get $row bbox] 0 2.0]

    # Join the rings on metal1 below the row
    lassign [dict get $outer outer] ox1 oy1 ox2 oy2
    lassign [dict get $inner outer] ix1 iy1 ix2 iy2
    set middle [expr {($ix1 + $ix2) / 2.0}]
    paint_rect metal1 [expr {$middle - 0.2}] $oy1 [expr {$middle + 0.2}] [expr {$iy1 + 0.41}]
    finish $cell [list $row] $outer
}
