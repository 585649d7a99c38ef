# Deep n-well enclosure with its p-well tap ring. The cell named
# enclosure_without_dnwell has its deep n-well erased.
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
draw_case $cell {
    set enclosure [deep_nwell 0 0 4 4 -body PW]
    if {$cell eq "enclosure_without_dnwell"} {
        erase_box {dnwell} {*}[dict get $enclosure deep]
    }
    write_cell $cell $enclosure $output
    puts "case: wrote $cell"
}
