# MIM capacitor unit

# The origin is the lower left corner of the metal3 bottom plate.
proc mim_unit {x y args} {
    set opt [dict merge {-w 11.0 -l 11.0 -dry 0} $args]
    set w [dict get $opt -w]
    set l [dict get $opt -l]
    if {$w < 2.0 || $l < 2.0} {
        error "mim_unit: $w x $l um is below the MIM minimum"
    }
    set plate 0.14

    set bottom [list $x $y [expr {$x + $w + 2 * $plate}] [expr {$y + $l + 2 * $plate}]]
    set cap [list [expr {$x + $plate}] [expr {$y + $plate}] [expr {$x + $plate + $w}] [expr {$y + $plate + $l}]]
    lassign $cap cx1 cy1 cx2 cy2
    set contact [list [expr {$cx1 + 0.08}] [expr {$cy1 + 0.08}] [expr {$cx2 - 0.08}] [expr {$cy2 - 0.08}]]
    set top [list [expr {$cx1 + 0.075}] [expr {$cy1 + 0.075}] [expr {$cx2 - 0.075}] [expr {$cy2 - 0.075}]]

    if {![dict get $opt -dry]} {
        paint_rect metal3 {*}$bottom
        paint_rect mimcap {*}$cap
        paint_rect mimcapcontact {*}$contact
        paint_rect metal4 {*}$top
    }
    return [dict create bbox $bottom bottom $bottom cap $cap top $top]
}
