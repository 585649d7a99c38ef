# Pair on internal nets, named by labels that are not ports
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
draw_case $cell {
    set row [pair_row 0 $::env(CASE_ORDER) 0]
    set ring [ring_around [dict get $row bbox]]

    # Name the drains and gates without making them ports
    dict for {net place} [dict get $row ports] {
        if {$net eq "S"} {
            continue
        }
        lassign $place layer px py
        set x [expr {round($px / 0.005)}]i
        set y [expr {round($py / 0.005)}]i
        box values $x $y $x $y
        label $net c $layer
    }
    set ports [dict create S [dict get $row ports S]]
    set ports [dict merge $ports [dict get $ring ports]]
    write_cell $cell [dict create ports $ports devices [dict get $row devices]] $output
    puts "case: wrote $cell"
}
