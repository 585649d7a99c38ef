# Pair whose first dummy is half as wide as the fingers
source [file join [file dirname [info script]] draw.tcl]
draw_case narrow_dummy {
    set row [pair_row 0 {A B B A} 0]
    set ring [ring_around [dict get $row bbox]]

    # Turn the lower half of the dummy channel into diffusion, keeping the gate joined to its pad above
    lassign [dict get [lindex [dict get $row islands] 0] diff] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    erase_box {nfetlvt} [expr {$x1 + 0.29}] $y1 [expr {$x1 + 0.29 + $finger_l}] $middle
    paint_rect ndiff [expr {$x1 + 0.29}] $y1 [expr {$x1 + 0.29 + $finger_l}] $middle
    finish narrow_dummy [list $row] $ring
}
