# Common-centroid transistor pair

# Each row is a list of device labels A and B, one per finger, with "|"
# breaking the diffusion. By default every row is an island and its mirror
# image, and odd rows swap A and B, so each row holds both centroids on its
# centre line. Even rows face their gates down and odd rows up, each row with
# its own gate lines on metal2, so that two rows are the same under a half
# turn that swaps A and B. Island ends carry the dummies of mos_row. Roles
# can be renamed through -nets, which the mirror uses to share one gate net.
proc centroid_pair {args} {
    set opt [dict merge {
        -type n -w 1.0 -l 0.5 -fingers 2 -rows 1 -arrangement {} -nets {} -names {A MA B MB} -bus {} -dry 0
    } $args]
    set type [dict get $opt -type]
    set w [dict get $opt -w]
    set l [dict get $opt -l]
    set nets [dict merge {DA DA DB DB GA GA GB GB S S B B} [dict get $opt -nets]]
    set source [dict get $nets S]
    set body [dict get $nets B]
    set drains [dict create A [dict get $nets DA] B [dict get $nets DB]]
    set gate_nets [dict create A [dict get $nets GA] B [dict get $nets GB]]
    if {[dict get $drains A] eq [dict get $drains B] || $source in [dict values $drains]} {
        error "centroid_pair: the two drains and the source must be distinct nets"
    }
    if {$type eq "n"} {
        set model sky130_fd_pr__nfet_01v8_lvt
    } elseif {$type eq "p"} {
        set model sky130_fd_pr__pfet_01v8_lvt
    } else {
        error "centroid_pair: type must be n or p, not $type"
    }

    # Build the default arrangement
    set arrangement [dict get $opt -arrangement]
    if {![llength $arrangement]} {
        set fingers [dict get $opt -fingers]
        set rows [dict get $opt -rows]
        if {$rows < 1 || $fingers % $rows || ($fingers / $rows) % 2} {
            error "centroid_pair: $fingers fingers per device do not split into $rows rows of ABBA halves"
        }
        set half [expr {$fingers / $rows / 2}]
        for {set row 0} {$row < $rows} {incr row} {
            lassign [expr {$row % 2 ? {B A} : {A B}}] first second
            set island [concat [lrepeat $half $first] [lrepeat $half $second]]
            lappend arrangement [concat $island | [lreverse $island]]
        }
    }

    # Assign strip nets within each island, preferring the source at its ends
    set patterns {}
    foreach row $arrangement {
        set islands {}
        set current {}
        foreach label [concat $row |] {
            if {$label ne "|"} {
                if {![dict exists $drains $label]} {
                    error "centroid_pair: unknown device $label in row '$row'"
                }
                lappend current $label
                continue
            }
            if {![llength $current]} {
                error "centroid_pair: empty island in row '$row'"
            }
            set found {}
            foreach start [list $source [dict get $drains [lindex $current 0]]] {
                set strip $start
                set tokens [list $strip]
                foreach finger $current {
                    set drain [dict get $drains $finger]
                    if {$strip eq $source} {
                        set strip $drain
                    } elseif {$strip eq $drain} {
                        set strip $source
                    } else {
                        set tokens {}
                        break
                    }
                    lappend tokens [dict get $gate_nets $finger] $strip
                }
                if {[llength $tokens]} {
                    set found $tokens
                    break
                }
            }
            if {![llength $found]} {
                error "centroid_pair: island '$current' cannot share its strips"
            }
            lappend islands [list $current $found]
            set current {}
        }
        lappend patterns $islands
    }
    foreach label {A B} {
        if {[lsearch -exact [join $arrangement] $label] < 0} {
            error "centroid_pair: the arrangement has no finger of $label"
        }
    }

    # Size the buses over the fingers
    set over [list [dict get $drains A] $source [dict get $drains B]]
    set count [llength $over]
    set bus [dict get $opt -bus]
    if {$bus eq {}} {
        set bus [expr {min(0.5, floor(($w - 0.3 * ($count + 1)) / $count / 0.01) * 0.01)}]
    }
    if {$bus < 0.26} {
        error "centroid_pair: $count buses do not fit over a $w um finger"
    }

    # Gate lines, nearest first, and the diode nets
    set lines {}
    foreach label {A B} {
        set net [dict get $gate_nets $label]
        if {$net ni $lines} {
            lappend lines $net
        }
    }
    set diodes {}
    foreach label {A B} {
        if {[dict get $drains $label] eq [dict get $gate_nets $label]} {
            lappend diodes [dict get $drains $label]
        }
    }
    set line_height 0.3
    set line_pitch 0.6
    set line_start 0.6
    set gate_reach [expr {$line_start + ([llength $lines] - 1) * $line_pitch + $line_height + 0.01}]
    set dummy_reach 0.485

    # Place the islands of each row, rows centred on one another
    set widths {}
    foreach islands $patterns {
        set x 0.0
        foreach island $islands {
            set extent [dict get [mos_row $x 0 -type $type -w $w -l $l -pattern [lindex $island 1] -dry 1] diff]
            set x [expr {[lindex $extent 2] + 0.3}]
        }
        lappend widths [expr {$x - 0.3}]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    set calls {}
    set row_lines {}
    set row_boxes {}
    set y 0.0
    set index -1
    foreach islands $patterns width $widths {
        incr index
        set up [expr {$index % 2}]
        set gate_side [expr {$up ? "top" : "bottom"}]
        set dummy_side [expr {$up ? "bottom" : "top"}]
        if {$index > 0} {
            set y [expr {$y + ($up ? $dummy_reach : $gate_reach) + 0.3}]
        }
        set x [expr {round(($widest - $width) / 2.0 / 0.005) * 0.005}]
        set row_x1 [expr {$x - 0.1}]
        set sides {}
        foreach net $lines {
            lappend sides $net $gate_side
        }
        foreach island $islands {
            set arguments [list -type $type -w $w -l $l -pattern [lindex $island 1] -gateside $sides \
                -dummyside $dummy_side -over $over -bus $bus -diode $diodes]
            set measured [mos_row $x $y {*}$arguments -dry 1]
            lappend calls [list $x $y $arguments [lindex $island 0] $measured $index]
            set x [expr {[lindex [dict get $measured diff] 2] + 0.3}]
        }
        set row_x2 [expr {$x - 0.3 + 0.1}]
        lappend row_boxes [list $row_x1 $y $row_x2 [expr {$y + $w}]]

        # Odd rows swap which gate net lies nearest, keeping the half-turn symmetry
        set order [expr {$up ? [lreverse $lines] : $lines}]
        set edge [expr {$up ? $y + $w : $y}]
        set direction [expr {$up ? 1 : -1}]
        set placed {}
        set position 0
        foreach net $order {
            set near [expr {$edge + $direction * ($line_start + $position * $line_pitch)}]
            set far [expr {$near + $direction * $line_height}]
            lappend placed $net [list [expr {min($near, $far)}] [expr {max($near, $far)}] $edge $direction]
            incr position
        }
        lappend row_lines $placed
        set y [expr {$y + $w + ($up ? $gate_reach : $dummy_reach)}]
    }

    # Collect the horizontals of each net
    set shapes {}
    set horizontals {}
    foreach call $calls {
        lassign $call x y arguments labels measured
        dict for {net rect} [dict get $measured bus] {
            dict set horizontals $net [list [lindex $rect 1] [lindex $rect 3]] 1
        }
    }
    foreach placed $row_lines {
        dict for {net line} $placed {
            dict set horizontals $net [lrange $line 0 1] 1
        }
    }

    # Drop a stub from every gate to its line
    foreach call $calls {
        lassign $call x y arguments labels measured index
        set placed [lindex $row_lines $index]
        foreach finger [dict get $measured fingers] label $labels {
            lassign $finger net left right xc
            lassign [dict get $placed $net] ly1 ly2 edge direction
            set strap [expr {$edge + $direction * 0.3}]
            set end [expr {$direction > 0 ? $ly2 + 0.01 : $ly1 - 0.01}]
            lappend shapes [list metal1 [expr {$xc - 0.13}] [expr {min($strap, $end)}] \
                [expr {$xc + 0.13}] [expr {max($strap, $end)}]]
            lappend shapes [list via1 [expr {$xc - 0.13}] [expr {$ly1 + 0.02}] [expr {$xc + 0.13}] [expr {$ly2 - 0.02}]]
        }
    }

    # Side columns on metal1, the source innermost on both sides
    set row_x1 [tcl::mathfunc::min {*}[lmap box $row_boxes {lindex $box 0}]]
    set row_x2 [tcl::mathfunc::max {*}[lmap box $row_boxes {lindex $box 2}]]
    set columns {}
    foreach side {left right} roles {{S DA GA} {S DB GB}} {
        set order {}
        foreach role $roles {
            set net [dict get $nets $role]
            if {$net ni $order} {
                lappend order $net
            }
        }
        set position 0
        foreach net $order {
            set offset [expr {0.4 + $position * 0.56}]
            incr position
            if {$side eq "left"} {
                set cx2 [expr {$row_x1 - $offset}]
                set cx1 [expr {$cx2 - 0.26}]
            } else {
                set cx1 [expr {$row_x2 + $offset}]
                set cx2 [expr {$cx1 + 0.26}]
            }
            dict lappend columns $net [list $cx1 $cx2 $side]
        }
    }

    # Run each horizontal across the rows to its columns
    dict for {net spans} $horizontals {
        set hx1 $row_x1
        set hx2 $row_x2
        foreach column [dict get $columns $net] {
            lassign $column cx1 cx2
            set hx1 [expr {min($hx1, $cx1 - 0.05)}]
            set hx2 [expr {max($hx2, $cx2 + 0.05)}]
        }
        set low 1e9
        set high -1e9
        foreach {hy1 hy2} [join [dict keys $spans]] {
            lappend shapes [list metal2 $hx1 $hy1 $hx2 $hy2]
            set yc [expr {($hy1 + $hy2) / 2.0}]
            foreach column [dict get $columns $net] {
                lassign $column cx1 cx2
                lappend shapes [list via1 $cx1 [expr {$yc - 0.13}] $cx2 [expr {$yc + 0.13}]]
            }
            set low [expr {min($low, $yc - 0.18)}]
            set high [expr {max($high, $yc + 0.18)}]
        }
        foreach column [dict get $columns $net] {
            lassign $column cx1 cx2
            lappend shapes [list metal1 $cx1 $low $cx2 $high]
        }
    }

    # Find the extent of everything inside the ring
    lassign [dict get [lindex $calls 0 4] bbox] bx1 by1 bx2 by2
    foreach call $calls {
        lassign [dict get [lindex $call 4] bbox] sx1 sy1 sx2 sy2
        lassign [list [expr {min($bx1, $sx1)}] [expr {min($by1, $sy1)}] [expr {max($bx2, $sx2)}] [expr {max($by2, $sy2)}]] \
            bx1 by1 bx2 by2
    }
    foreach shape $shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        lassign [list [expr {min($bx1, $sx1)}] [expr {min($by1, $sy1)}] [expr {max($bx2, $sx2)}] [expr {max($by2, $sy2)}]] \
            bx1 by1 bx2 by2
    }

    # Shift the cell so that its lower left corner is the origin
    set clear 0.3
    set ring_args [list -type [expr {$type eq "n" ? "p" : "n"}] -well [expr {$type eq "p"}] -net $body]
    set inner [list [expr {$bx1 - $clear}] [expr {$by1 - $clear}] [expr {$bx2 + $clear}] [expr {$by2 + $clear}]]
    lassign [dict get [guard_ring {*}$inner {*}$ring_args -dry 1] bbox] ox1 oy1
    set dx [expr {-round($ox1 / 0.005) * 0.005}]
    set dy [expr {-round($oy1 / 0.005) * 0.005}]

    # Draw the ring, the rows and the wiring
    set dry [dict get $opt -dry]
    set ring [guard_ring [expr {[lindex $inner 0] + $dx}] [expr {[lindex $inner 1] + $dy}] \
        [expr {[lindex $inner 2] + $dx}] [expr {[lindex $inner 3] + $dy}] {*}$ring_args -dry $dry]
    set found {A {} B {}}
    set islands {}
    set devices {}
    set counts {A 0 B 0}
    foreach call $calls {
        lassign $call x y arguments labels measured index
        set drawn [mos_row [expr {$x + $dx}] [expr {$y + $dy}] {*}$arguments -dry $dry]
        lappend islands [list row $index diff [dict get $drawn diff] labels $labels]
        set yc [expr {$y + $dy + $w / 2.0}]
        foreach finger [dict get $drawn fingers] label $labels {
            lassign $finger net left right xc length
            set drain [dict get $drains $label]
            if {$net ne [dict get $gate_nets $label] || [lsort [list $left $right]] ne [lsort [list $source $drain]]} {
                error "centroid_pair: a finger of $label is drawn on $net between $left and $right"
            }
            dict lappend found $label [list $xc $yc]
            dict incr counts $label
            set name [dict get [dict get $opt -names] $label]
            lappend devices [format "X%s%d %s %s %s %s %s W=%s L=%s" $name [dict get $counts $label] \
                $drain $net $source $body $model $w $length]
        }
    }
    if {!$dry} {
        foreach shape $shapes {
            lassign $shape layer sx1 sy1 sx2 sy2
            paint_rect $layer [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] [expr {$sx2 + $dx}] [expr {$sy2 + $dy}]
        }
    }

    # Compare the gate centroids
    set centroids {}
    foreach label {A B} {
        set sx 0.0
        set sy 0.0
        foreach point [dict get $found $label] {
            lassign $point px py
            set sx [expr {$sx + $px}]
            set sy [expr {$sy + $py}]
        }
        set total [llength [dict get $found $label]]
        dict set centroids $label [list [expr {$sx / $total}] [expr {$sy / $total}]]
    }
    lassign [dict get $centroids A] ax ay
    lassign [dict get $centroids B] bx by
    if {abs($ax - $bx) > 0.005 || abs($ay - $by) > 0.005} {
        error [format "centroid_pair: centroids %.3f, %.3f and %.3f, %.3f differ by more than a grid step" $ax $ay $bx $by]
    }

    # Label each port on bare metal2 between the rows and the first column
    set ports {}
    foreach role {DA DB GA GB S} {
        set net [dict get $nets $role]
        if {[dict exists $ports $net]} {
            continue
        }
        lassign [lindex [dict keys [dict get $horizontals $net]] 0] hy1 hy2
        set side [lindex [dict get $columns $net] 0 2]
        set px [expr {$side eq "left" ? $row_x1 - 0.2 : $row_x2 + 0.2}]
        dict set ports $net [list metal2 [expr {$px + $dx}] [expr {($hy1 + $hy2) / 2.0 + $dy}]]
    }
    dict set ports $body [dict get $ring ports $body]

    return [dict create \
        bbox [dict get $ring bbox] \
        ring [dict get $ring outer] \
        ports $ports \
        devices $devices \
        islands $islands \
        fingers $found \
        centroids $centroids]
}
