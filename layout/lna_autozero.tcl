# Auto-zero cell layout

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]

# Ring, row and routing spacing
set clear 0.3
set tap 0.41
set line_height 0.32
set line_pitch 0.52
set bus_height 0.32
set wire_width 0.4
set column_pitch 0.7
set spine_pitch 0.8
set well_gap 2.0

# Metal2 and metal1 places of every net, as {layer x1 x2 y}, gathered for the router
set pins [dict create]

proc pin {net layer x1 x2 y} {
    global pins
    dict lappend pins $net [list $layer $x1 $x2 $y]
}

# Nets of the strips and of the gates of a pattern
proc pattern_nets {pattern} {
    set strips {}
    set gates {}
    set index 0
    foreach token $pattern {
        if {$token eq "|"} {
            set index 0
            continue
        }
        set net [lindex $token 0]
        if {$index % 2 == 0} {
            if {$net ne "-" && $net ni $strips} {
                lappend strips $net
            }
        } elseif {$net ni $gates} {
            lappend gates $net
        }
        incr index
    }
    return [list $strips $gates]
}

# Arguments of mos_row for a row, its strip nets on buses above the row and
# its gates contacted below it
proc row_args {row} {
    global bus_height
    lassign [pattern_nets [dict get $row pattern]] strips
    return [list -type [dict get $row type] -w [dict get $row w] -l [dict get $row l] \
        -pattern [dict get $row pattern] -above $strips -bus $bus_height]
}

# Extent of a row drawn at the origin, the gate lines below it included
proc row_extent {row} {
    global line_height line_pitch
    lassign [pattern_nets [dict get $row pattern]] strips gates
    lassign [dict get [mos_row 0 0 {*}[row_args $row] -dry 1] bbox] x1 y1 x2 y2
    set lowest [expr {-0.755 - $line_pitch * ([llength $gates] - 1) - $line_height}]
    return [list $x1 [expr {min($y1, $lowest)}] $x2 $y2]
}

# Draw a row with its diffusion at y, one metal2 line below it for each gate
# net and a metal1 drop from each gate strap to its line. Buses and lines
# run on to reach, which gives the router more columns over a short row.
proc draw_row {row x y {reach {}}} {
    global line_height line_pitch
    lassign [pattern_nets [dict get $row pattern]] strips gates
    set drawn [mos_row $x $y {*}[row_args $row]]
    lassign [dict get $drawn bus [lindex $strips 0]] left - right
    if {$reach ne {} && $reach > $right} {
        set right $reach
    }
    dict for {net bus} [dict get $drawn bus] {
        lassign $bus bx1 by1 bx2 by2
        paint_rect metal2 $bx1 $by1 $right $by2
        pin $net metal2 $bx1 $right [expr {($by1 + $by2) / 2.0}]
    }
    set index 0
    foreach net $gates {
        set top [expr {$y - 0.755 - $line_pitch * $index}]
        set bottom [expr {$top - $line_height}]
        paint_rect metal2 $left $bottom $right $top
        pin $net metal2 $left $right [expr {($bottom + $top) / 2.0}]
        foreach strap [dict get $drawn gate $net] {
            lassign $strap sx1 sy1 sx2 sy2
            set middle [expr {($sx1 + $sx2) / 2.0}]
            paint_rect metal1 [expr {$middle - 0.13}] $bottom [expr {$middle + 0.13}] [expr {$sy1 + 0.05}]
            paint_rect via1 [expr {$middle - 0.13}] [expr {$bottom + 0.03}] [expr {$middle + 0.13}] [expr {$top - 0.03}]
        }
        incr index
    }
    return $drawn
}

# Width and height of a block of rows stacked in rings that share strips
proc block_size {block} {
    global clear tap
    set width 0
    set height [expr {-$tap}]
    foreach row $block {
        lassign [row_extent $row] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1 + 2 * $clear)}]
        set height [expr {$height + $y2 - $y1 + 2 * $clear + $tap}]
    }
    return [list $width $height]
}

# Draw a shelf of blocks side by side from x1, the strip below them with
# its top at y. Every row has its own tap ring, and neighbouring rings share
# their strips. The last block stretches to x2 when stretch is set. Gives
# the top of the shelf's upper strip and the right end of its last ring.
proc draw_shelf {blocks x1 x2 y type net {stretch 1}} {
    global clear tap
    set height 0
    foreach block $blocks {
        lassign [block_size $block] width block_height
        set height [expr {max($height, $block_height)}]
    }
    # Share the spare width among the blocks short of 0.7 um for each pin
    set widths {}
    set wanted {}
    foreach block $blocks {
        lassign [block_size $block] width
        set pins 0
        foreach row $block {
            lassign [pattern_nets [dict get $row pattern]] strips gates
            set pins [expr {max($pins, [llength $strips] + [llength $gates])}]
        }
        lappend widths $width
        lappend wanted [expr {max(0.0, 0.7 * $pins + 1.0 - $width)}]
    }
    set spare [expr {$x2 - $x1 - [::tcl::mathop::+ {*}$widths] - $tap * ([llength $blocks] - 1)}]
    set total [::tcl::mathop::+ {*}$wanted]
    if {$stretch && $spare > 0 && $total > 0} {
        set widths [lmap width $widths extra $wanted {
            expr {$width + floor(min($extra, $extra / $total * $spare) / 0.005) * 0.005}
        }]
    }

    set x $x1
    set count [llength $blocks]
    foreach block $blocks index [lsearch -all $blocks *] {
        set width [lindex $widths $index]
        if {$stretch && $index == $count - 1} {
            set width [expr {max($width, $x2 - $x)}]
        }
        if {$x + $width > $x2 + 1e-6} {
            error "a shelf of [llength $blocks] blocks runs [format %.2f [expr {$x + $width - $x2}]] um past its right end"
        }
        set ring_y $y
        foreach row $block position [lsearch -all $block *] {
            lassign [row_extent $row] rx1 ry1 rx2 ry2
            set top [expr {$ring_y + $ry2 - $ry1 + 2 * $clear}]
            if {$position == [llength $block] - 1} {
                set top [expr {$y + $height}]
            }
            guard_ring $x $ring_y [expr {$x + $width}] $top -type $type -well [expr {$type eq "n"}] -net $net
            draw_row $row [expr {$x + $clear - $rx1}] [expr {$ring_y + $clear - $ry1}] [expr {$x + $width - 0.2}]
            set ring_y [expr {$top + $tap}]
        }
        set x [expr {$x + $width + $tap}]
    }
    pin $net metal1 $x1 [expr {$x - $tap}] [expr {$y - $tap / 2.0}]
    return [list [expr {$y + $height + $tap}] [expr {$x - $tap}]]
}

# Primitives draw at the origin, so painting goes through a shift while a
# pair is placed
source [file join $root primitives paint_rect.tcl]
rename paint_rect paint_unshifted
set shift {0 0}
proc paint_rect {layer x1 y1 x2 y2} {
    global shift
    lassign $shift dx dy
    paint_unshifted $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Draw a centroid pair with the lower left corner of its n-well at x, y. Each
# port's metal2 horizontal runs across the pair from its side column, so a
# pin covers the rows between the columns.
proc place_pair {arguments x y} {
    global shift
    set shift [list $x $y]
    set pair [centroid_pair {*}$arguments]
    set shift {0 0}
    lassign [dict get $pair bbox] bx1 - bx2
    set mirror [expr {$bx1 + $bx2}]
    dict for {net port} [dict get $pair ports] {
        lassign $port layer px py
        if {$layer eq "metal2"} {
            if {$px < $mirror / 2.0} {
                pin $net metal2 [expr {$x + $px}] [expr {$x + $mirror - $px - 0.4}] [expr {$y + $py}]
            } else {
                pin $net metal2 [expr {$x + $mirror - $px + 0.4}] [expr {$x + $px}] [expr {$y + $py}]
            }
        }
    }
    lassign [dict get $pair ring] rx1 ry1 rx2
    set body [dict get [dict merge {B B} [dict get $arguments -nets]] B]
    pin $body metal1 [expr {$x + $rx1}] [expr {$x + $rx2}] [expr {$y + $ry1 + 0.205}]
    return $pair
}

# Row of MIM capacitor groups, each group's units side by side with their
# bottom plates joined on metal3 and top plates on metal4. Every net leaves
# on a metal2 line below the row, the bottom nets nearest, so that the router
# reaches them from below. The lines start at west, where columns can pass
# the row below. Gives the extent and the metal3 and metal4 shapes.
proc draw_capacitors {groups x y unit_w unit_l west} {
    global line_pitch
    set pitch [expr {$unit_w + 0.28 + 1.0}]
    set count [llength $groups]
    set metal3 {}
    set metal4 {}
    set cx $x
    set index 0
    set lowest $y
    foreach group $groups {
        lassign $group top bottom units
        set first $cx
        set last {}
        for {set unit 0} {$unit < $units} {incr unit} {
            set last [mim_unit $cx $y -w $unit_w -l $unit_l]
            set cx [expr {$cx + $pitch}]
        }

        # Groups stand 1.4 um apart, so that no bottom plate comes within the 1.34 um of capm.11 of another's cap
        set cx [expr {$cx + 0.4}]
        lassign [dict get $last bottom] - - bx2 by2
        lassign [dict get $last top] tx1 ty1 tx2 ty2
        paint_rect metal3 $first $y $bx2 $by2
        lappend metal3 [list [list $first $y $bx2 $by2] 1.45]
        set middle [expr {$y + 0.14 + $unit_l / 2.0}]
        paint_rect metal4 [expr {$first + 0.3}] [expr {$middle - 0.5}] [expr {$tx2 - 0.1}] [expr {$middle + 0.5}]
        lappend metal4 [list $first $y $bx2 $by2]

        # Bottom plate down to its line
        set line_top [expr {$y - 1.6 - $line_pitch * $index}]
        set line_bottom [expr {$line_top - 0.32}]
        set tab [expr {$first + 1.5 + 0.5 * ($index % 2)}]
        paint_rect metal3 [expr {$tab - 0.25}] [expr {$line_bottom - 0.1}] [expr {$tab + 0.25}] [expr {$y + 0.1}]
        lappend metal3 [list [list [expr {$tab - 0.25}] [expr {$line_bottom - 0.1}] [expr {$tab + 0.25}] $y]]
        paint_rect via2 [expr {$tab - 0.14}] [expr {$line_bottom + 0.02}] [expr {$tab + 0.14}] [expr {$line_top - 0.02}]
        paint_rect metal2 $west $line_bottom [expr {$cx - 0.4}] $line_top
        pin $bottom metal2 $west [expr {$cx - 0.4}] [expr {($line_bottom + $line_top) / 2.0}]
        incr index
    }

    # Top plates down past the bottom lines to lines of their own
    set cx $x
    foreach group $groups {
        lassign $group top bottom units
        set first $cx
        set cx [expr {$cx + $units * $pitch + 0.4}]
        set line_top [expr {$y - 1.8 - $line_pitch * $count - 0.7 * ($index - $count)}]
        set line_bottom [expr {$line_top - 0.5}]
        set riser [expr {$first + 3.4}]
        set middle [expr {$y + 0.14 + $unit_l / 2.0}]
        paint_rect metal4 [expr {$riser - 0.3}] $line_bottom [expr {$riser + 0.3}] $middle
        lappend metal4 [list [expr {$riser - 0.3}] $line_bottom [expr {$riser + 0.3}] $middle]
        via_stack [expr {$riser - 0.25}] $line_bottom [expr {$riser + 0.25}] $line_top metal2 metal4
        lappend metal3 [list [list [expr {$riser - 0.25}] $line_bottom [expr {$riser + 0.25}] $line_top]]
        paint_rect metal2 $west [expr {$line_bottom + 0.09}] [expr {$cx - 0.4}] [expr {$line_top - 0.09}]
        pin $top metal2 $west [expr {$cx - 0.4}] [expr {($line_bottom + $line_top) / 2.0}]
        set lowest $line_bottom
        incr index
    }
    return [list $x $lowest [expr {$cx - 0.4}] [expr {$y + $unit_l + 0.28}] $metal3 $metal4]
}

# Router on two layers, metal3 columns and metal4 spines. Each net drops a
# via2 from each of its pins to a column, and the columns meet on a spine.
# Occupied extents are kept per column and per spine track with the net that
# holds them.
proc route_setup {x1 y1 x2 y2} {
    global column_pitch spine_pitch grid columns spines
    set grid [list $x1 $y1 $x2 $y2]
    set columns [dict create]
    set spines [dict create]
}

proc column_x {k} {
    global grid column_pitch
    return [expr {[lindex $grid 0] + $column_pitch * $k}]
}

proc spine_y {m} {
    global grid spine_pitch
    return [expr {[lindex $grid 1] + 0.6 + $spine_pitch * $m}]
}

# Whether a wire between two centres on a track keeps 0.4 um from other nets
proc free {table key net low high} {
    upvar #0 $table tracks
    if {![dict exists $tracks $key]} {
        return 1
    }
    foreach item [dict get $tracks $key] {
        lassign $item other other_low other_high
        if {$other ne $net && $low - 0.6 < $other_high && $other_low < $high + 0.6} {
            return 0
        }
    }
    return 1
}

# Record the metal of a wire between two centres, or of a fixed shape
proc take {table key net low high {fixed 0}} {
    upvar #0 $table tracks
    if {!$fixed} {
        set low [expr {$low - 0.2}]
        set high [expr {$high + 0.2}]
    }
    dict lappend tracks $key [list $net $low $high]
}

# Mark the tracks whose wire would come within margin of a fixed metal3 or
# metal4 shape. A capacitor's plate needs 1.45 um, for capm.11 and capm.2b.
proc block_metal3 {rect {margin 0.5}} {
    global grid column_pitch
    lassign $rect x1 y1 x2 y2
    set first [expr {int(floor(($x1 - $margin - 1.0 - [lindex $grid 0]) / $column_pitch))}]
    set last [expr {int(ceil(($x2 + $margin + 1.0 - [lindex $grid 0]) / $column_pitch))}]
    for {set k $first} {$k <= $last} {incr k} {
        set x [column_x $k]
        if {$x + 0.2 > $x1 - $margin && $x - 0.2 < $x2 + $margin} {
            take columns $k - [expr {$y1 - $margin + 0.4}] [expr {$y2 + $margin - 0.4}] 1
        }
    }
}

proc block_metal4 {rect} {
    global grid spine_pitch
    lassign $rect x1 y1 x2 y2
    set first [expr {int(floor(($y1 - 0.8 - [lindex $grid 1]) / $spine_pitch))}]
    set last [expr {int(ceil(($y2 + 0.8 - [lindex $grid 1]) / $spine_pitch))}]
    for {set m $first} {$m <= $last} {incr m} {
        set y [spine_y $m]
        if {$y + 0.2 > $y1 - 0.5 && $y - 0.2 < $y2 + 0.5} {
            take spines $m - $x1 $x2 1
        }
    }
}

# Span of a drop between two heights, at least 0.3 um long so that its
# metal3 meets the minimum area
proc drop_span {y1 y2} {
    set low [expr {min($y1, $y2)}]
    return [list $low [expr {max(max($y1, $y2), $low + 0.3)}]]
}

# Columns that a pin can drop to, nearest to x first
proc pin_columns {pin x} {
    global grid column_pitch
    lassign $pin layer x1 x2
    set margin [expr {$layer eq "metal1" ? 0.6 : 0.35}]
    set first [expr {int(ceil(($x1 + $margin - [lindex $grid 0]) / $column_pitch))}]
    set last [expr {int(floor(($x2 - $margin - [lindex $grid 0]) / $column_pitch))}]
    set result {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend result [list $k [expr {abs([column_x $k] - $x)}]]
    }
    return [lmap item [lsort -real -index 1 $result] {lindex $item 0}]
}

# Route one net, with its port on the east or west edge or on none. An east
# port's spine stays at or below ceiling, inside the core's height. Gives the
# chosen drops as {k y} and the spine as {m x1 x2}, the spine empty for a net
# on one column.
proc route_net {net list side {ceiling 1e9}} {
    global grid west_edge
    lassign $grid gx1 gy1 gx2 gy2
    set sum 0.0
    set ys {}
    foreach pin $list {
        lassign $pin layer x1 x2 y
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
        lappend ys $y
    }
    set centre [expr {$sum / [llength $list]}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]

    # One column through every pin where their spans meet
    if {$side eq {}} {
        set common {}
        foreach pin $list index [lsearch -all $list *] {
            set ks [pin_columns $pin $centre]
            if {$index == 0} {
                set common $ks
            } else {
                set common [lmap k $common {if {$k ni $ks} continue; set k}]
            }
        }
        foreach k $common {
            if {[free columns $k $net $low $high]} {
                take columns $k $net $low $high
                return [list [lmap pin $list {list $k [lindex $pin 3]}] {}]
            }
        }
    }

    # A spine near the middle of the pins, each pin on a column of its own
    set target [expr {($low + $high) / 2.0}]
    set count [expr {int(($gy2 - $gy1) / 0.8)}]
    set order {}
    for {set m 0} {$m < $count} {incr m} {
        lappend order [list $m [expr {abs([spine_y $m] - $target)}]]
    }
    foreach item [lsort -real -index 1 $order] {
        set m [lindex $item 0]
        set ym [spine_y $m]
        if {$side eq "east" && $ym > $ceiling} {
            continue
        }
        set drops {}
        set failed 0
        foreach pin $list {
            set y [lindex $pin 3]
            set found {}
            lassign [drop_span $y $ym] drop_low drop_high
            foreach k [pin_columns $pin $centre] {
                if {[free columns $k $net $drop_low $drop_high]} {
                    set found $k
                    break
                }
            }
            if {$found eq {}} {
                set failed 1
                break
            }
            lappend drops [list $found $y]
        }
        if {$failed} {
            continue
        }
        set xs [lmap drop $drops {column_x [lindex $drop 0]}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$side eq "east"} {
            set x2 $gx2
        } elseif {$side eq "west"} {
            set x1 $west_edge
        }
        if {![free spines $m $net $x1 $x2]} {
            continue
        }
        foreach drop $drops {
            lassign $drop k y
            take columns $k $net {*}[drop_span $y $ym]
        }
        take spines $m $net $x1 $x2
        return [list $drops [list $m $x1 $x2]]
    }
    error "net $net finds no free spine"
}

# Paint a routed net, its vias on each pin and where columns meet the spine
proc paint_route {net list route} {
    global wire_width
    lassign $route drops spine
    set half [expr {$wire_width / 2.0}]
    set ym {}
    if {$spine ne {}} {
        lassign $spine m sx1 sx2
        set ym [spine_y $m]
        paint_rect metal4 $sx1 [expr {$ym - $half}] $sx2 [expr {$ym + $half}]
    }
    set spans {}
    foreach drop $drops pin [concat $list [lrepeat [expr {[llength $drops] - [llength $list]}] {}]] {
        lassign $drop k y
        set x [column_x $k]
        dict lappend spans $k $y
        if {$ym ne {}} {
            dict lappend spans $k $ym
            paint_rect via3 [expr {$x - 0.16}] [expr {$ym - 0.16}] [expr {$x + 0.16}] [expr {$ym + 0.16}]
        }
        if {$pin eq {}} {
            continue
        }
        if {[lindex $pin 0] eq "metal1"} {
            paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        paint_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
        paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    dict for {k values} $spans {
        set x [column_x $k]
        lassign [drop_span [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]] low high
        paint_rect metal3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    }
}

# Label a net at a point on a layer, as a port when given its number
proc put_label {net layer x1 y1 x2 y2 {number {}}} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {format %di [expr {round($value / 0.005)}]}]
    box values {*}$box
    label $net c $layer
    if {$number ne {}} {
        port make $number
    }
}
# Exit with a failing status on any error, which Magic would otherwise
# report and then carry on past
if {[catch {
    # Read the primitives and the sizes
    foreach file [lsort [glob -directory [file join $root primitives] *.tcl]] {
        if {[file tail $file] ne "paint_rect.tcl"} {
            source $file
        }
    }
    source [file join $root design lna_sizes.tcl]
    set output [file join $root build layout]
    file mkdir $output
    cellname rename (UNNAMED) lna_autozero
    puts "lna_autozero: building from [file join design lna_sizes.tcl]"

    # Finger sizes of the table
    proc finger {key} {
        global size
        if {[info exists size($key,nf)]} {
            return [list [expr {double($size($key,w)) / $size($key,nf)}] $size($key,l)]
        }
        return [list $size($key,w) $size($key,l)]
    }
    proc same_size {keys} {
        set first [finger [lindex $keys 0]]
        foreach key $keys {
            if {[finger $key] ne $first} {
                error "[join $keys {, }] share a row, so they must have one finger size, not [finger $key] and $first"
            }
        }
        return $first
    }
    proc row {type keys pattern} {
        lassign [same_size $keys] w l
        return [dict create type $type w $w l $l pattern $pattern]
    }

    # Fine load as two fingers a side, whose parallel pair LVS merges
    lassign [finger fine_load] fine_w fine_l
    set fine_w [expr {$fine_w / 2.0}]
    if {$size(fine_load,count) != 1} {
        error "the drawing holds one fine load a side, not $size(fine_load,count)"
    }
    foreach {key count} {amplifier_pair 18 fine_pair 18 window_wide 54 window_narrow 42 amplifier_tail 12
            amplifier_diode 4 window_tail 4 window_load 6 window_gain 6 amplifier_load 2 reference 8} {
        set found [expr {[info exists size($key,count)] ? $size($key,count) : $size($key,nf)}]
        if {$found != $count} {
            error "the drawing holds $count of $key, not $found"
        }
    }

    # NMOS rows in the deep n-well, switches first
    set dummy_gate [list AZH_B $size(dummy,l)]
    set nmos [list \
        [row n {connect driver sense hold} [list VSS AZH AZH_B | GN AZH FEEDBACK AZH GN \
            | OUT AZH SENSE HOLD VREF HOLD FEEDBACK]] \
        [row n {dummy} [list GN $dummy_gate GN]] \
        [row n {fine_rest coarse_driver coarse_switch coarse_dummy coarse_rest clock_inverter} \
            {FINE_OUTPUT COARSE FINE_MIRROR COARSE INTEGRATOR | COARSE_B COARSE VSS \
            | FEEDBACK COARSE COARSE_OUTPUT COARSE FEEDBACK COARSE_B FEEDBACK | MIRROR COARSE_B COARSE_OUTPUT \
            | VSS CLOCK CLOCK_B}] \
        [row n {clock_gate clock_inverter} \
            {VSS CLOCK PHASE_A PHASE_B_DELAYED VSS HOLD PHASE_A | PHASE_B HOLD VSS PHASE_A_DELAYED PHASE_B CLOCK_B VSS \
            | PHASE_A_B PHASE_A VSS PHASE_A_B PHASE_A_DELAYED | PHASE_B_B PHASE_B VSS PHASE_B_B PHASE_B_DELAYED}] \
        [row n {filter_switch fine_zero} \
            {FILTER_INPUT PHASE_A FILTER_SAMPLE PHASE_A FILTER_INPUT \
            | FILTER_STORE PHASE_A FILTER_TRANSFER PHASE_A FILTER_STORE \
            | REFERENCE_INPUT PHASE_A REFERENCE_SAMPLE PHASE_A REFERENCE_INPUT \
            | REFERENCE_STORE PHASE_A REFERENCE_TRANSFER PHASE_A REFERENCE_STORE \
            | FINE_OUTPUT PHASE_A LEAD PHASE_A FINE_OUTPUT}] \
        [row n {filter_switch fine_zero} \
            {FILTER_SAMPLE PHASE_B FILTER_STORE PHASE_B FILTER_SAMPLE \
            | FILTER_TRANSFER PHASE_B FILTER_OUTPUT PHASE_B FILTER_TRANSFER \
            | REFERENCE_SAMPLE PHASE_B REFERENCE_STORE PHASE_B REFERENCE_SAMPLE \
            | REFERENCE_TRANSFER PHASE_B REFERENCE_OUTPUT PHASE_B REFERENCE_TRANSFER \
            | LEAD PHASE_B INTEGRATOR PHASE_B LEAD}] \
        [row n {filter_input filter_dummy fine_zero_dummy} \
            {FILTER_OUTPUT COARSE REFERENCE_INPUT COARSE_B VREF \
            | FILTER_SAMPLE PHASE_A_B FILTER_SAMPLE | FILTER_STORE PHASE_A_B FILTER_STORE \
            | FILTER_TRANSFER PHASE_A_B FILTER_TRANSFER | REFERENCE_SAMPLE PHASE_A_B REFERENCE_SAMPLE \
            | REFERENCE_STORE PHASE_A_B REFERENCE_STORE | REFERENCE_TRANSFER PHASE_A_B REFERENCE_TRANSFER \
            | FINE_OUTPUT PHASE_A_B FINE_OUTPUT | LEAD PHASE_A_B LEAD}] \
        [row n {filter_input filter_dummy fine_zero_dummy} \
            {FILTER_INPUT COARSE SENSE COARSE_B FILTER_INPUT \
            | FILTER_SAMPLE PHASE_B_B FILTER_SAMPLE | FILTER_STORE PHASE_B_B FILTER_STORE \
            | FILTER_TRANSFER PHASE_B_B FILTER_TRANSFER | FILTER_OUTPUT PHASE_B_B FILTER_OUTPUT \
            | REFERENCE_SAMPLE PHASE_B_B REFERENCE_SAMPLE | REFERENCE_STORE PHASE_B_B REFERENCE_STORE \
            | REFERENCE_TRANSFER PHASE_B_B REFERENCE_TRANSFER | REFERENCE_OUTPUT PHASE_B_B REFERENCE_OUTPUT \
            | LEAD PHASE_B_B LEAD | INTEGRATOR PHASE_B_B INTEGRATOR}] \
        [row n {window_logic latch} \
            {VSS NOT_BELOW NAND_MIDDLE NOT_ABOVE OUTSIDE AZH LATCH AZH_B LATCH_FEEDBACK SETTLED VSS LATCH SETTLED}] \
        [row n {amplifier_sink} {VSS IBIAS PBIAS IBIAS VSS IBIAS PBIAS}] \
        [row n {amplifier_load} {MIRROR MIRROR VSS MIRROR COARSE_OUTPUT MIRROR VSS MIRROR MIRROR}] \
        [dict create type n w $fine_w l $fine_l \
            pattern {FINE_MIRROR FINE_MIRROR VSS FINE_MIRROR FINE_OUTPUT FINE_MIRROR VSS FINE_MIRROR FINE_MIRROR}] \
    ]
    foreach side {HIGH LOW} {
        for {set index 0} {$index < 3} {incr index} {
            lappend nmos [row n {window_load} [list ${side}_MIRROR ${side}_MIRROR VSS ${side}_MIRROR ${side}_STAGE \
                ${side}_MIRROR VSS ${side}_MIRROR ${side}_MIRROR]]
        }
    }
    foreach stage {HIGH_STAGE LOW_STAGE} flag {NOT_ABOVE NOT_BELOW} {
        for {set index 0} {$index < 2} {incr index} {
            lappend nmos [row n {window_gain} [list VSS $stage $flag $stage VSS $stage $flag]]
        }
    }
    for {set index 0} {$index < 2} {incr index} {
        lappend nmos [row n {reference} {VSS VREF VREF VREF VSS VREF VREF VREF VSS}]
    }

    # PMOS rows on VDD, the coarse pair as two cross-coupled rows
    set sense_half [list TAIL_SENSE]
    set reference_half [list TAIL_REFERENCE]
    for {set index 0} {$index < 9} {incr index} {
        lappend sense_half SENSE [expr {$index % 2 ? "TAIL_SENSE" : "MIRROR"}]
        lappend reference_half VREF [expr {$index % 2 ? "TAIL_REFERENCE" : "COARSE_OUTPUT"}]
    }
    set bias {NOT_ABOVE PBIAS VDD PBIAS PBIAS PBIAS VDD PBIAS PBIAS PBIAS VDD}
    foreach {net count} {TAIL_SENSE 3 TAIL_REFERENCE 3 HIGH_TAIL 1 LOW_TAIL 1} {
        for {set index 0} {$index < $count} {incr index} {
            lappend bias PBIAS $net PBIAS VDD
        }
    }
    lappend bias PBIAS NOT_BELOW
    set pmos [list \
        [row p {amplifier_pair} [concat $sense_half | $reference_half]] \
        [row p {amplifier_pair} [concat $reference_half | $sense_half]] \
        [row p {amplifier_diode amplifier_tail window_tail window_source} $bias] \
        [row p {fine_tail} {VDD PBIAS FINE_SUPPLY}] \
        [row p {window_logic latch fine_switch} \
            {OUTSIDE NOT_ABOVE VDD NOT_BELOW OUTSIDE AZH_B LATCH AZH LATCH_FEEDBACK SETTLED VDD LATCH SETTLED \
            | FINE_SUPPLY HOLD FINE_TAIL}] \
        [row p {coarse_degeneration} {TAIL_SENSE VSS DEGENERATION VSS TAIL_REFERENCE}] \
        [row p {reference} {VDD VREF VREF VREF VDD VREF VREF VREF VDD}] \
        [row p {reference} {VDD VREF VREF VREF VDD VREF VREF VREF VDD}] \
    ]
    set high_side [list [row p {driver coarse_driver clock_inverter clock_gate} \
        {AZH_B AZH VDDH COARSE COARSE_B | CLOCK_B CLOCK VDDH CLOCK PHASE_A_UPPER PHASE_B_DELAYED PHASE_A_LOWER HOLD PHASE_A \
        | PHASE_B HOLD PHASE_B_LOWER PHASE_A_DELAYED PHASE_B_UPPER CLOCK_B VDDH PHASE_A PHASE_A_B \
        | PHASE_A_DELAYED PHASE_A_B VDDH PHASE_B PHASE_B_B | VDDH PHASE_B_B PHASE_B_DELAYED}]]
    set short [list [row p {short} {GP AZN SHORT_MIDDLE COARSE_B VREFP}]]
    set pseudo [list [row p {pseudo} {GP PSEUDO PSEUDO PSEUDO VREFP}]]

    # Input pairs on VDD from the centroid pair, the window pairs with nine
    # wide and seven narrow fingers in each half row
    lassign [finger fine_pair] pair_w pair_l
    set fine [list -type p -w $pair_w -l $pair_l -fingers 18 -rows 3 \
        -nets {DA FINE_MIRROR DB FINE_OUTPUT GA FILTER_OUTPUT GB REFERENCE_OUTPUT S FINE_TAIL B VDD}]
    lassign [same_size {window_wide window_narrow}] window_w window_l
    set high_island [concat [lrepeat 9 A] [lrepeat 7 B]]
    set low_island [concat [lrepeat 7 A] [lrepeat 9 B]]
    set high_rows {}
    set low_rows {}
    for {set index 0} {$index < 3} {incr index} {
        lappend high_rows [concat $high_island | [lreverse $high_island]]
        lappend low_rows [concat $low_island | [lreverse $low_island]]
    }
    set high [list -type p -w $window_w -l $window_l -arrangement $high_rows \
        -nets {DA HIGH_MIRROR DB HIGH_STAGE GA SENSE GB VREF S HIGH_TAIL B VDD}]
    set low [list -type p -w $window_w -l $window_l -arrangement $low_rows \
        -nets {DA LOW_STAGE DB LOW_MIRROR GA SENSE GB VREF S LOW_TAIL B VDD}]
    set pairs [list $fine $high $low]


    # Input pairs on VDD side by side, the fine pair between the window pairs
    puts "lna_autozero: planning the shelves"
    set pair_order [list $high $fine $low]
    set widths {}
    foreach pair $pair_order {
        lassign [dict get [centroid_pair {*}$pair -dry 1] bbox] - - pair_x2 pair_y2
        lappend widths $pair_x2
    }
    set band [expr {[::tcl::mathop::+ {*}$widths] - 0.03 * ([llength $widths] - 1)}]
    set pmos_x1 0.59
    set pmos_x2 [expr {$band - 0.59}]
    set hole_x1 [expr {$pmos_x1 + 0.84}]
    set hole_x2 [expr {$pmos_x2 - 0.84}]
    set nmos_x1 [expr {$hole_x1 + 0.3 + $tap}]
    set nmos_x2 [expr {$hole_x2 - 0.3 - $tap}]
    puts [format "lna_autozero: shelves %.2f um wide, deep n-well hole %.2f um wide" $band [expr {$hole_x2 - $hole_x1}]]

    # NMOS shelves in the deep n-well, the small rows first and the long
    # mirror, gain and reference rows above them
    puts "lna_autozero: drawing the NMOS shelves"
    set shelves [list \
        [list 7 6 4 5 2 3 0] [list 10 11] [list {18 19} 9 8] [list {20 21} 1] \
        12 13 14 15 16 17 22 23]
    set y [expr {0.3 + $tap}]
    foreach shelf $shelves {
        set blocks [lmap block $shelf {lmap index $block {lindex $nmos $index}}]
        lassign [draw_shelf $blocks $nmos_x1 $nmos_x2 $y p VSS] y
    }
    set hole_top [expr {$y + 0.3}]
    deep_nwell $hole_x1 0 $hole_x2 $hole_top -tapedge 0.18 -net VDD

    # PMOS shelves on VDD, their lowest strip shared with the deep n-well tap
    puts "lna_autozero: drawing the PMOS shelves"
    set y [expr {$hole_top + 1.25}]
    foreach index {6 7} {
        lassign [draw_shelf [list [list [lindex $pmos $index]]] $pmos_x1 $pmos_x2 $y n VDD] y
    }
    set shelf_y $y
    set blocks [list [lrange $pmos 0 1] [list [lindex $pmos 5] [lindex $pmos 2]] [list [lindex $pmos 3]] \
        [list [lindex $pmos 4]]]
    lassign [draw_shelf $blocks $pmos_x1 $pmos_x2 $y n VDD 0] pmos_top right

    # Clock logic on VDDH in its own n-well beside the last shelf
    puts "lna_autozero: drawing the high-side rows"
    set well_x [expr {$right + $tap + 0.18 + $well_gap + 0.18 + $tap}]
    set well_y [expr {$shelf_y + 0.18 + $well_gap + 0.18 + $tap}]
    lassign [draw_shelf [list $high_side] $well_x $pmos_x2 $well_y n VDDH 0] high_top high_right
    if {$high_right > $pmos_x2 + 1e-6} {
        error "the high-side rows run past the shelves"
    }

    # Pairs above, their n-wells overlapping and their tap rings 0.33 um apart
    set y [expr {max($pmos_top + 0.33 - 0.18, $high_top + 0.18 + $well_gap)}]
    if {$y > $pmos_top + 0.18} {
        paint_rect nwell 0 $pmos_top [expr {$right + $tap + 0.18}] [expr {$y + 0.18}]
    }
    set x 0
    set pair_top 0
    foreach pair $pair_order width $widths {
        puts "lna_autozero: drawing the pair on [dict get [dict get $pair -nets] S]"
        set drawn [place_pair $pair $x $y]
        lassign [dict get $drawn bbox] - - - pair_y2
        set pair_top [expr {max($pair_top, $y + $pair_y2)}]
        set x [expr {$x + $width - 0.03}]
    }

    # Filter and integrator capacitors in two rows. The integrator row, the
    # GP short and the pseudo-resistor stand below the filter row and 7 um in
    # from the west, where columns pass them to the filter row's lines. The
    # short and the pseudo-resistor get 3 um more for the router.
    puts "lna_autozero: drawing the capacitors and the short and pseudo-resistor rows"
    lassign [same_size {loop_unit}] unit_w unit_l
    set groups [list \
        [list FILTER_SAMPLE VSS $size(filter_sample,units)] [list FILTER_STORE VSS $size(filter_store,units)] \
        [list FILTER_TRANSFER VSS $size(filter_second,units)] [list FILTER_OUTPUT VSS $size(filter_output,units)] \
        [list REFERENCE_SAMPLE VSS $size(filter_sample,units)] [list REFERENCE_STORE VSS $size(filter_store,units)] \
        [list REFERENCE_TRANSFER VSS $size(filter_second,units)] [list REFERENCE_OUTPUT VSS $size(filter_output,units)] \
        [list INTEGRATOR VSS $size(fine_integrator,units)] [list LEAD VSS $size(fine_lead,units)] \
        [list FEEDBACK FINE_OUTPUT $size(fine_coupling,units)]]
    set blocked3 {}
    set blocked4 {}
    set base [expr {$pair_top + 1.0}]
    set cap_row [lrange $groups 8 end]
    set row_y [expr {$base + 1.8 + ($line_pitch + 0.7) * [llength $cap_row] + 0.5}]
    lassign [draw_capacitors $cap_row 7.0 $row_y $unit_w $unit_l 7.0] - - cap_right row_top metal3 metal4
    lappend blocked3 {*}$metal3
    lappend blocked4 {*}$metal4
    set level_top $row_top
    set x [expr {$cap_right + 3.0}]
    foreach rows [list $pseudo $short] net {PSEUDO VREFP} {
        set inner_x [expr {$x + 0.18 + $tap}]
        lassign [block_size $rows] width
        set inner_x2 [expr {$inner_x + $width + 3.0}]
        lassign [draw_shelf [list $rows] $inner_x $inner_x2 [expr {$pair_top + $well_gap + 0.59}] n $net] top right
        set x [expr {$right + $tap + 0.18 + $well_gap}]
        set level_top [expr {max($level_top, $top + 0.18)}]
    }
    if {$x - $well_gap > $band + 1e-6} {
        error "the short and pseudo-resistor rows run past the shelves"
    }
    set base [expr {$level_top + 1.0}]
    set cap_row [lrange $groups 0 7]
    set row_y [expr {$base + 1.8 + ($line_pitch + 0.7) * [llength $cap_row] + 0.5}]
    lassign [draw_capacitors $cap_row 4.6 $row_y $unit_w $unit_l -1.0] - - cap_right row_top metal3 metal4
    lappend blocked3 {*}$metal3
    lappend blocked4 {*}$metal4
    if {$cap_right > $band + 1e-6} {
        error "the filter capacitors run past the shelves"
    }
    set cell_top [expr {$row_top + 1.0}]

    # Outer substrate ring
    set ring [guard_ring -1.57 -2.5 [expr {$band + 1.57}] $cell_top -type p -width 0.6 -net VSS]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    pin VSS metal1 -1.57 [expr {$band + 1.57}] [expr {-2.5 - 0.3}]

    # Route every net with two or more pins, and every port, to its edge,
    # the nets whose narrowest pin has the fewest columns first
    puts "lna_autozero: routing"
    set ports {GP GN OUT SENSE VREF VREFP IBIAS AZH AZN HOLD COARSE CLOCK SETTLED VDDH VDD VSS}
    set west {AZH AZN HOLD COARSE CLOCK SETTLED}
    set east_ceiling 92.0
    set west_edge $ox1
    route_setup [expr {-1.57 + 0.6}] $oy1 $ox2 $oy2
    foreach rect $blocked3 {
        block_metal3 {*}$rect
    }
    foreach rect $blocked4 {
        block_metal4 $rect
    }
    set order {}
    dict for {net list} $pins {
        if {[llength $list] < 2 && $net ni $ports} {
            continue
        }
        set narrowest [tcl::mathfunc::min {*}[lmap pin $list {llength [pin_columns $pin 0]}]]
        lappend order [list $net [expr {$narrowest * 1000 - [llength $list]}]]
    }
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "port $port has no pin"
        }
    }
    set routes {}
    foreach item [lsort -integer -index 1 $order] {
        set net [lindex $item 0]
        set side [expr {$net in $west ? "west" : ($net in $ports ? "east" : "")}]
        set route [route_net $net [dict get $pins $net] $side $east_ceiling]
        paint_route $net [dict get $pins $net] $route
        dict set routes $net $route
    }
    set spine_count [llength [lsearch -all [lmap {net route} $routes {expr {[lindex $route 1] ne {}}}] 1]]
    puts "lna_autozero: [dict size $routes] nets routed, $spine_count on spines"

    # Label the ports on the edges in the schematic's order, and the routed
    # internal nets on their first via2
    puts "lna_autozero: labelling ports"
    set index 0
    foreach net $ports {
        lassign [dict get $routes $net] drops spine
        set y [spine_y [lindex $spine 0]]
        if {$net in $west} {
            put_label $net metal4 $ox1 [expr {$y - 0.2}] [expr {$ox1 + 0.4}] [expr {$y + 0.2}] [incr index]
        } else {
            put_label $net metal4 [expr {$ox2 - 0.4}] [expr {$y - 0.2}] $ox2 [expr {$y + 0.2}] [incr index]
        }
    }
    dict for {net route} $routes {
        if {$net ni $ports} {
            lassign [lindex $route 0 0] k y
            set x [column_x $k]
            put_label $net metal3 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
        }
    }

    # Write the layout
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set unit [cif scale out]
    set width [expr {($bx2 - $bx1) * $unit}]
    set height [expr {($by2 - $by1) * $unit}]
    puts [format "lna_autozero: cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    gds write [file join $output lna_autozero.gds]
    save [file join $output lna_autozero]
    puts "lna_autozero: wrote [file join build layout lna_autozero.gds] and lna_autozero.mag"
} problem]} {
    puts "lna_autozero: error: $problem"
    exit 1
}
quit -noprompt
