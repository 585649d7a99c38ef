# Closed tap ring

# The ring lies just outside the given rectangle. With -well 1 an n-tap ring
# also paints the n-well over itself and everything inside.
proc guard_ring {x1 y1 x2 y2 args} {
    set opt [dict merge {-type p -width 0.41 -well 0 -net TAP -dry 0} $args]
    set width [dict get $opt -width]
    if {[dict get $opt -type] eq "p"} {
        lassign {psubdiff psubdiffcont} tap_type contact_type
    } else {
        lassign {nsubdiff nsubdiffcont} tap_type contact_type
    }
    if {$width < 0.41} {
        error "guard_ring: a ring narrower than 0.41 um cannot hold its contacts"
    }

    # Ring sides
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    set inset [expr {($width - 0.17) / 2.0}]

    set shapes {}
    set bbox [list $ox1 $oy1 $ox2 $oy2]
    if {[dict get $opt -type] eq "n" && [dict get $opt -well]} {
        set bbox [list [expr {$ox1 - 0.18}] [expr {$oy1 - 0.18}] [expr {$ox2 + 0.18}] [expr {$oy2 + 0.18}]]
        lappend shapes [list nwell {*}$bbox]
    }
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        if {$sx2 - $sx1 > $sy2 - $sy1} {
            set cut [list [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]]
        } else {
            set cut [list [expr {$sx1 + $inset}] [expr {$sy1 - $inset}] [expr {$sx2 - $inset}] [expr {$sy2 + $inset}]]
        }
        lappend shapes [list $tap_type {*}$side]
        lappend shapes [list $contact_type {*}$cut]
        lappend shapes [list locali {*}$side]
        lappend shapes [list viali {*}$cut]
        lappend shapes [list metal1 {*}$side]
    }

    if {![dict get $opt -dry]} {
        foreach shape $shapes {
            paint_rect {*}$shape
        }
    }
    set port [list metal1 [expr {($ox1 + $ox2) / 2.0}] [expr {$oy1 + 0.05}]]
    return [dict create bbox $bbox outer [list $ox1 $oy1 $ox2 $oy2] inner [list $x1 $y1 $x2 $y2] width $width \
        ports [dict create [dict get $opt -net] $port] devices {}]
}
