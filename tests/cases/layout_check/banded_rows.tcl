# Two pair rows in tap rings that share a strip, as the OTA core's bands do.
# The cells whose names end in "removed" lose the tap of the shared strip.
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
draw_case $cell {
    set lower [pair_row 0 {A B B A} 0]
    set lower_ring [ring_around [dict get $lower bbox]]
    lassign [dict get $lower_ring inner] ix1 iy1 ix2 iy2
    set width [dict get $lower_ring width]

    # Start the upper ring on the top strip of the lower one
    set shift [expr {$iy2 + $width + 0.3 - [lindex [dict get $lower bbox] 1]}]
    set upper [pair_row $shift {A B B A} 0 {GC DC GD DD T}]
    ring_around [dict get $upper bbox]

    if {[string match *removed $cell]} {
        erase_box {psubdiff psubdiffcont} $ix1 $iy2 $ix2 [expr {$iy2 + $width}]
    }
    finish $cell [list $lower $upper] $lower_ring
}
