# The 16:1 array of the primitive library. The cell named array_corner_deleted
# leaves out the MIM plate of the lower left unit of its dummy ring, whose
# neighbour inside the ring is a dummy too.
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
draw_case $cell {
    set result [mim_array -w 4.9 -l 4.9 -groups {{TOP BOTA 16} {TOP BOTB 1}}]
    if {$cell eq "array_corner_deleted"} {
        set corner [lindex [lsort -real -index 0 [lsort -real -index 1 [dict get $result dummies]]] 0]
        lassign $corner centre_x centre_y
        erase_box {mimcap mimcapcontact} [expr {$centre_x - 2.45}] [expr {$centre_y - 2.45}] \
            [expr {$centre_x + 2.45}] [expr {$centre_y + 2.45}]
        puts "case: left out the MIM plate of the dummy unit centred at $centre_x, $centre_y um"
    }
    write_cell $cell $result $output
    puts "case: wrote $cell"
}
