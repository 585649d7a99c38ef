# Pair whose ring has a 1 um gap in its tap on the left side
source [file join [file dirname [info script]] draw.tcl]
draw_case ring_gap {
    set row [pair_row 0 {A B B A} 0]
    set ring [ring_around [dict get $row bbox]]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    set middle [expr {($iy1 + $iy2) / 2.0}]
    erase_box {psubdiff psubdiffcont} [expr {$ox1 - 0.1}] [expr {$middle - 0.5}] [expr {$ix1 + 0.1}] [expr {$middle + 0.5}]
    finish ring_gap [list $row] $ring
}
