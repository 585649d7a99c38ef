# Clean pair with DA and DB joined at the left end of their buses
source [file join [file dirname [info script]] draw.tcl]
draw_case shorted_ports {
    set row [pair_row 0 {A B B A} 0]
    set island [lindex [dict get $row islands] 0]
    lassign [dict get $island bus DA] ax1 ay1
    lassign [dict get $island bus DB] - - - by2
    paint_rect metal2 [expr {$ax1 - 0.5}] $ay1 [expr {$ax1 + 0.05}] $by2
    finish shorted_ports [list $row] [ring_around [dict get $row bbox]]
}
