# Deep n-well enclosure

# The rectangle is the isolated p-well. The n-tap runs -tapedge um in from
# the outer n-well edge, centred in the ring by default. A -body net gets a
# p-tap ring just inside the isolated p-well.
proc deep_nwell {x1 y1 x2 y2 args} {
    set opt [dict merge {-tapwidth 0.41 -tapedge {} -net NW -body {} -dry 0} $args]
    set inside 1.03
    set outside 0.4
    set ring [expr {$inside + $outside}]
    set tap_width [dict get $opt -tapwidth]
    set edge [dict get $opt -tapedge]
    if {$edge eq {}} {
        set edge [expr {($ring - $tap_width) / 2.0}]
    }
    set margin [expr {$ring - $edge - $tap_width}]
    if {$margin < 0.18 || $edge < 0.18} {
        error "deep_nwell: a $tap_width um tap $edge um in does not fit the n-well ring"
    }

    # Deep n-well and its n-well ring
    set deep [list [expr {$x1 - $inside}] [expr {$y1 - $inside}] [expr {$x2 + $inside}] [expr {$y2 + $inside}]]
    set ox1 [expr {$x1 - $ring}]
    set oy1 [expr {$y1 - $ring}]
    set ox2 [expr {$x2 + $ring}]
    set oy2 [expr {$y2 + $ring}]
    set shapes [list \
        [list dnwell {*}$deep] \
        [list nwell $ox1 $oy1 $ox2 $y1] \
        [list nwell $ox1 $y2 $ox2 $oy2] \
        [list nwell $ox1 $y1 $x1 $y2] \
        [list nwell $x2 $y1 $ox2 $y2]]
    if {![dict get $opt -dry]} {
        foreach shape $shapes {
            paint_rect {*}$shape
        }
    }

    # Tap the n-well ring
    set tap [guard_ring [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}] \
        -type n -width $tap_width -dry [dict get $opt -dry]]
    set ports [dict create [dict get $opt -net] [dict get $tap ports TAP]]

    # Tap the isolated p-well
    set body [dict get $opt -body]
    if {$body ne {}} {
        set inset [expr {0.3 + 0.41}]
        if {$x2 - $x1 < 2 * $inset + 0.5 || $y2 - $y1 < 2 * $inset + 0.5} {
            error "deep_nwell: the p-well is too small for its tap ring"
        }
        set body_tap [guard_ring [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
            -type p -width 0.41 -dry [dict get $opt -dry]]
        dict set ports $body [dict get $body_tap ports TAP]
    }
    return [dict create \
        bbox [list $ox1 $oy1 $ox2 $oy2] \
        deep $deep \
        well [list $x1 $y1 $x2 $y2] \
        tap [dict get $tap outer] \
        tap_inner [dict get $tap inner] \
        ports $ports \
        devices {}]
}
