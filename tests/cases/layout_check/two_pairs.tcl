# Two ABBA pairs, the lower off by first_shift / 2 and the upper by second_shift / 2
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
lassign $::env(CASE_SHIFTS) first_shift second_shift
draw_case $cell {
    set lower [pair_row 0 {A B B A} $first_shift]
    set top [expr {[lindex [dict get $lower bbox] 3] + 1.5 - [lindex [dict get $lower bbox] 1]}]
    set upper [pair_row $top {A B B A} $second_shift {GC DC GD DD T}]
    set box [merge_box [dict get $lower bbox] [dict get $upper bbox]]
    finish $cell [list $lower $upper] [ring_around $box]
}
