# Three by three MIM units, the middle one active and the others dummies on VSS.
# The cell named cap_ring_gap leaves out the middle unit of the bottom row.
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CASE_CELL)
draw_case $cell {
    set side 4.9
    set plate [expr {$side + 0.28}]
    set pitch [expr {$plate + 1.2}]
    set ring {{0 0} {1 0} {2 0} {2 1} {2 2} {1 2} {0 2} {0 1}}
    if {$cell eq "cap_ring_gap"} {
        set ring [lsearch -all -inline -not -exact $ring {1 0}]
    }

    # Draw the units, the active one in the middle
    set units {}
    foreach place [concat $ring {{1 1}}] {
        lassign $place column row
        dict set units $place [mim_unit [expr {$column * $pitch}] [expr {$row * $pitch}] -w $side -l $side]
    }

    # Join the plates of neighbouring dummies on metal3 and metal4
    foreach first $ring {
        foreach second $ring {
            lassign $first ac ar
            lassign $second bc br
            if {abs($ac - $bc) + abs($ar - $br) != 1 || $bc < $ac || $br < $ar} {
                continue
            }
            lassign [dict get $units $first bottom] ax1 ay1 ax2 ay2
            lassign [dict get $units $second bottom] bx1 by1 bx2 by2
            lassign [dict get $units $first top] tx1 ty1 tx2 ty2
            lassign [dict get $units $second top] ux1 uy1 ux2 uy2
            if {$ar == $br} {
                paint_rect metal3 $ax2 [expr {$ay1 + 1.5}] $bx1 [expr {$ay2 - 1.5}]
                paint_rect metal4 [expr {$tx2 - 0.5}] [expr {$ty1 + 1.5}] [expr {$ux1 + 0.5}] [expr {$ty2 - 1.5}]
            } else {
                paint_rect metal3 [expr {$ax1 + 1.5}] $ay2 [expr {$ax2 - 1.5}] $by1
                paint_rect metal4 [expr {$tx1 + 1.5}] [expr {$ty2 - 0.5}] [expr {$tx2 - 1.5}] [expr {$uy1 + 0.5}]
            }
        }
    }

    # Tie the dummy top plates to their bottom plates left of the corner unit
    lassign [dict get $units {0 0} bottom] cx1 cy1 cx2 cy2
    lassign [dict get $units {0 0} top] tx1 ty1 tx2 ty2
    via_stack [expr {$cx1 - 1.0}] [expr {$cy1 + 1.5}] $cx1 [expr {$cy1 + 2.5}] metal3 metal4
    paint_rect metal4 [expr {$cx1 - 0.5}] [expr {$cy1 + 1.5}] [expr {$tx1 + 0.5}] [expr {$cy1 + 2.5}]

    # Label the ports on bare plates
    lassign [dict get $units {1 1} bottom] bx1 by1
    lassign [dict get $units {1 1} top] ux1 uy1
    set ports [dict create \
        TOP [list metal4 [expr {$ux1 + 0.5}] [expr {$uy1 + 0.5}]] \
        BOT [list metal3 [expr {$bx1 + 0.05}] [expr {$by1 + 0.05}]] \
        VSS [list metal3 [expr {$cx1 + 0.05}] [expr {$cy1 + 0.05}]]]
    write_cell $cell [dict create ports $ports devices [list "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"]] $output
    puts "case: wrote $cell"
}
