# Pair whose first island lost its left dummy
source [file join [file dirname [info script]] draw.tcl]
draw_case missing_dummy {
    set row [pair_row 0 {A B B A} 0]
    set ring [ring_around [dict get $row bbox]]

    # Turn the dummy channel into diffusion, 0.29 um in from the island edge as mos_row draws it
    lassign [dict get [lindex [dict get $row islands] 0] diff] x1 y1 x2 y2
    erase_box {nfetlvt} [expr {$x1 + 0.29}] $y1 [expr {$x1 + 0.29 + $finger_l}] $y2
    paint_rect ndiff [expr {$x1 + 0.29}] $y1 [expr {$x1 + 0.29 + $finger_l}] $y2
    finish missing_dummy [list $row] $ring
}
