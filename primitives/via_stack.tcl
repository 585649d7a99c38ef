# Via stack between two metals

proc via_stack {x1 y1 x2 y2 lower upper args} {
    set opt [dict merge {-dry 0} $args]
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    set insets {0.03 0.045 0.03}
    set low [lsearch $metals $lower]
    set high [lsearch $metals $upper]
    if {$low < 0 || $high <= $low} {
        error "via_stack: no stack from $lower to $upper"
    }
    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} {
        error "via_stack: a stack needs at least 0.5 x 0.5 um"
    }

    # Metals, then vias
    set shapes {}
    for {set level $low} {$level <= $high} {incr level} {
        lappend shapes [list [lindex $metals $level] $x1 $y1 $x2 $y2]
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [lindex $insets $level]
        lappend shapes [list [lindex $vias $level] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    }
    if {![dict get $opt -dry]} {
        foreach shape $shapes {
            paint_rect {*}$shape
        }
    }
    return [dict create bbox [list $x1 $y1 $x2 $y2]]
}
