# MIM unit-capacitor array

# Each unit carries its bottom plate down to metal2 through a metal3 tab on its
# south side. The tab reaches 0.44 um below the capm, and capm.11 keeps other
# metal3 1.34 um from a capm, so the default gap of 1.8 um is set by the tab
# rather than by capm.2a. Rows and columns use the same gap. Bottom nets
# collect on metal2 under a ring column, the first on the west and the
# second on the east unless -sides says otherwise. The second net of one
# side has the inner collector and must leave through the south edge.
proc mim_array {args} {
    set opt [dict merge {-w 4.9 -l 4.9 -groups {} -space 1.8 -rows {} -dummy VSS -sides {} -south {} -exits {}} $args]
    set w [dict get $opt -w]
    set l [dict get $opt -l]
    set space [dict get $opt -space]
    set dummy [dict get $opt -dummy]
    set groups [dict get $opt -groups]
    set plate 0.14
    set pitch_x [expr {$w + $space}]
    set pitch_y [expr {$l + $space}]
    if {$l < 4.0 || $w < 2.0} {
        error "mim_array: a $w x $l um unit cannot hold its three bottom tracks"
    }

    # Check the groups
    if {[llength $groups] == 0} {
        error "mim_array: no groups"
    }
    set tops {}
    set bottoms {}
    set odd {}
    set total 0
    set index 0
    foreach group $groups {
        if {[llength $group] != 3} {
            error "mim_array: group '$group' is not {top bottom count}"
        }
        lassign $group top bottom count
        if {![string is integer -strict $count] || $count < 1} {
            error "mim_array: group '$group' has no unit count"
        }
        if {$top eq $bottom || $dummy in [list $top $bottom]} {
            error "mim_array: group '$group' shares a net with its other plate or the dummies"
        }
        if {$top ni $tops} {
            lappend tops $top
        }
        if {$bottom ni $bottoms} {
            lappend bottoms $bottom
        }
        if {$count % 2} {
            lappend odd $index
        }
        incr total $count
        incr index
    }
    foreach net $tops {
        if {$net in $bottoms} {
            error "mim_array: $net is both a top and a bottom net"
        }
    }
    if {[llength $tops] > 2} {
        error "mim_array: metal4 alone can join at most two top nets"
    }

    # Give each bottom net its side and collector, the outer one first
    set sides [dict get $opt -sides]
    set south [dict get $opt -south]
    set exits [dict get $opt -exits]
    dict for {net side} $sides {
        if {$net ni $bottoms || $side ni {west east}} {
            error "mim_array: -sides gives '$net $side', not a bottom net and west or east"
        }
    }
    foreach net $south {
        if {$net ni $bottoms} {
            error "mim_array: -south names $net, which is no bottom net"
        }
    }
    dict for {net side} $exits {
        if {$net ni $tops || $side ni {west east}} {
            error "mim_array: -exits gives '$net $side', not a top net and west or east"
        }
    }
    set on_side {west {} east {}}
    foreach net $bottoms default {west east} {
        if {$net eq {}} {
            continue
        }
        if {[dict exists $sides $net]} {
            set side [dict get $sides $net]
        } elseif {$default ne {}} {
            set side $default
        } else {
            error "mim_array: $net needs a side in -sides"
        }
        dict lappend on_side $side $net
    }
    dict for {side nets} $on_side {
        if {[llength $nets] > 2} {
            error "mim_array: at most two bottom nets on the $side side"
        }
        if {[llength $nets] == 2 && [lindex $nets 1] ni $south} {
            error "mim_array: [lindex $nets 1] has the inner $side collector, so it must leave through -south"
        }
    }
    if {[llength $odd] > 3} {
        error "mim_array: more than three groups of odd size cannot share one centroid"
    }

    # Pick the active grid, odd in both directions so that a unit sits at the centre
    set rows [dict get $opt -rows]
    if {$rows eq {}} {
        set best {}
        for {set trial [expr {[llength $odd] > 1 ? 3 : 1}]} {$trial <= $total} {incr trial 2} {
            set across [expr {($total + $trial - 1) / $trial}]
            set across [expr {$across % 2 ? $across : $across + 1}]
            if {$across < $trial} {
                set across $trial
            }
            set cost [list [expr {($trial + 2) * ($across + 2)}] [expr {$across - $trial}]]
            if {$best eq {} || [lindex $cost 0] < [lindex $best 0] \
                    || ([lindex $cost 0] == [lindex $best 0] && [lindex $cost 1] < [lindex $best 1])} {
                set best [list {*}$cost $trial $across]
            }
            if {$across == $trial} {
                break
            }
        }
        lassign $best - - rows columns
    } else {
        if {![string is integer -strict $rows] || $rows < 1 || $rows % 2 == 0} {
            error "mim_array: -rows must be an odd count, not '$rows'"
        }
        set columns [expr {($total + $rows - 1) / $rows}]
        set columns [expr {$columns % 2 ? $columns : $columns + 1}]
    }
    if {[llength $odd] > 1 && ($rows < 3 || $columns < 3)} {
        error "mim_array: two odd groups need at least three rows and three columns"
    }
    set half_x [expr {($columns - 1) / 2}]
    set half_y [expr {($rows - 1) / 2}]

    # List the point pairs around the centre, nearest first
    set keyed {}
    for {set dy 0} {$dy <= $half_y} {incr dy} {
        for {set dx -$half_x} {$dx <= $half_x} {incr dx} {
            if {$dy == 0 && $dx <= 0} {
                continue
            }
            set reach [expr {($dx * $pitch_x) ** 2 + ($dy * $pitch_y) ** 2}]
            lappend keyed [list $reach [expr {atan2($dy, $dx)}] $dx $dy]
        }
    }
    set pairs {}
    set shell -1
    set last_reach -1
    set ordered {}
    # Turn each shell of equal distance by the golden angle, so that a group
    # dealt every few pairs does not line up along one direction
    foreach entry [lsort -real -index 0 [lsort -real -index 1 $keyed]] {
        lassign $entry reach angle
        if {$reach > $last_reach + 1e-6} {
            incr shell
            set last_reach $reach
        }
        lappend ordered [list $shell [expr {fmod($angle + $shell * 2.39996, acos(-1))}] {*}[lrange $entry 2 3]]
    }
    foreach entry [lsort -integer -index 0 [lsort -real -index 1 $ordered]] {
        lappend pairs [lrange $entry 2 3]
    }

    # Seat the odd groups: the smallest at the centre, the next on a triangle
    # that sums to zero, and a third, if any, on its mirror image
    set owner [dict create]
    set need {}
    foreach group $groups {
        lappend need [lindex $group 2]
    }
    set triangle {{1 0} {-1 1} {0 -1}}
    set mirror {{-1 0} {1 -1} {0 1}}
    set seated [lsort -command [list apply {{counts a b} {
        expr {[lindex $counts $a] - [lindex $counts $b]}}} $need] $odd]
    if {[llength $seated]} {
        dict set owner {0 0} [lindex $seated 0]
        lset need [lindex $seated 0] [expr {[lindex $need [lindex $seated 0]] - 1}]
    } else {
        dict set owner {0 0} dummy
    }
    if {[llength $seated] > 1} {
        foreach point $triangle {
            dict set owner $point [lindex $seated 1]
        }
        lset need [lindex $seated 1] [expr {[lindex $need [lindex $seated 1]] - 3}]
        set third [expr {[llength $seated] > 2 ? [lindex $seated 2] : "dummy"}]
        foreach point $mirror {
            dict set owner $point $third
        }
        if {$third ne "dummy"} {
            lset need $third [expr {[lindex $need $third] - 3}]
        }
        set pairs [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact \
            [lsearch -all -inline -not -exact $pairs {1 0}] {-1 1}] {0 1}]
    }
    foreach count $need {
        if {$count < 0} {
            error "mim_array: an odd group needs at least three units"
        }
    }

    # Deal the pairs to the groups in proportion to their counts, the outermost pairs left as dummies
    set wanted 0
    set dealt {}
    foreach count $need {
        incr wanted [expr {$count / 2}]
        lappend dealt 0
    }
    if {$wanted > [llength $pairs]} {
        error "mim_array: $total units do not fit $rows x $columns"
    }
    for {set step 0} {$step < [llength $pairs]} {incr step} {
        lassign [lindex $pairs $step] dx dy
        set pick dummy
        if {$step < $wanted} {
            set score {}
            set index 0
            foreach count $need {
                set share [expr {$count / 2}]
                set lead [expr {double($share) * ($step + 1) / $wanted - [lindex $dealt $index]}]
                if {[lindex $dealt $index] < $share && ($score eq {} || $lead > $score)} {
                    set score $lead
                    set pick $index
                }
                incr index
            }
            lset dealt $pick [expr {[lindex $dealt $pick] + 1}]
        }
        dict set owner [list $dx $dy] $pick
        dict set owner [list [expr {-$dx}] [expr {-$dy}]] $pick
    }

    # Mark every unit as a group or a dummy, the outer ring being all dummies
    set x0 [expr {$plate + 0.5}]
    set y0 0.8
    set last_x [expr {$columns + 1}]
    set last_y [expr {$rows + 1}]
    set kind [dict create]
    for {set row 0} {$row <= $last_y} {incr row} {
        for {set column 0} {$column <= $last_x} {incr column} {
            set point [list [expr {$column - 1 - $half_x}] [expr {$row - 1 - $half_y}]]
            if {$row == 0 || $column == 0 || $row == $last_y || $column == $last_x} {
                dict set kind $column,$row dummy
            } else {
                dict set kind $column,$row [dict get $owner $point]
            }
        }
    }
    set centre_x [expr {$x0 + ($half_x + 1) * $pitch_x + $w / 2.0}]
    set centre_y [expr {$y0 + ($half_y + 1) * $pitch_y + $l / 2.0}]

    # Collect the units of each group and check their centroids
    set places {}
    set dummies {}
    foreach group $groups {
        lappend places {}
    }
    dict for {cell group} $kind {
        lassign [split $cell ,] column row
        set place [list [expr {$x0 + $column * $pitch_x + $w / 2.0}] [expr {$y0 + $row * $pitch_y + $l / 2.0}]]
        if {$group eq "dummy"} {
            lappend dummies $place
        } else {
            lset places $group [list {*}[lindex $places $group] $place]
        }
    }
    set summary {}
    foreach group $groups units $places {
        lassign $group top bottom count
        if {[llength $units] != $count} {
            error "mim_array: group '$group' got [llength $units] units"
        }
        set sum_x 0.0
        set sum_y 0.0
        foreach place $units {
            set sum_x [expr {$sum_x + [lindex $place 0]}]
            set sum_y [expr {$sum_y + [lindex $place 1]}]
        }
        set centroid [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
        set offset_x [expr {[lindex $centroid 0] - $centre_x}]
        set offset_y [expr {[lindex $centroid 1] - $centre_y}]
        if {abs($offset_x) > 0.005 || abs($offset_y) > 0.005} {
            error "mim_array: group '$group' is off centre by $offset_x, $offset_y um"
        }
        puts [format "mim_array: %s %s, %d %s, centroid %.3f %.3f um, off centre by %.3f %.3f um" \
            $top $bottom $count [expr {$count == 1 ? "unit" : "units"}] {*}$centroid \
            [expr {abs($offset_x) < 5e-4 ? 0.0 : $offset_x}] [expr {abs($offset_y) < 5e-4 ? 0.0 : $offset_y}]]
        lappend summary [dict create top $top bottom $bottom count $count units $units centroid $centroid]
    }

    # Give each street between columns one top net on metal4
    set street_nets {}
    set street_x {}
    for {set street 0} {$street <= $columns} {incr street} {
        lappend street_nets [lindex $tops [expr {$street % [llength $tops]}]]
        lappend street_x [expr {$x0 + $street * $pitch_x + $w + $space / 2.0}]
    }
    set line 0.25
    set bottom_low [expr {$y0 + $l + 0.35}]
    set bottom_high [expr {$bottom_low + 0.5}]
    set top_low [expr {$y0 + $rows * $pitch_y + $l + 0.35}]
    set top_high [expr {$top_low + 0.5}]

    # Draw the units, and list the metals and vias that join them
    set metals {}
    set vias {}
    set track_y {}
    set farthest [dict create]
    for {set row 0} {$row <= $last_y} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set lane [dict create]
        set index 0
        foreach net [list {*}$bottoms $dummy] {
            dict set lane $net [expr {$y + 0.9 + 1.2 * $index}]
            incr index
        }
        lappend track_y $lane
        for {set column 0} {$column <= $last_x} {incr column} {
            set x [expr {$x0 + $column * $pitch_x}]
            set middle [expr {$x + $w / 2.0}]
            set group [dict get $kind $column,$row]
            mim_unit [expr {$x - $plate}] [expr {$y - $plate}] -w $w -l $l

            # Drop the bottom plate to metal2 through the tab
            lappend metals [list metal3 [expr {$middle - 0.6}] [expr {$y - 0.44}] [expr {$middle + 0.6}] $y]
            lappend vias [list via2 [expr {$middle - 0.49}] [expr {$y - 0.40}] [expr {$middle - 0.21}] [expr {$y - 0.12}]]
            set pad [list [expr {$middle - 0.56}] [expr {$y - 0.48}] [expr {$middle - 0.14}]]

            # Run a stub up to the unit's own bottom track, except in the ring columns, which sit on the dummy collectors
            set net [expr {$group eq "dummy" ? $dummy : [lindex $groups $group 1]}]
            if {$column == 0 || $column == $last_x} {
                lappend metals [list metal2 {*}$pad [expr {$y - 0.06}]]
            } else {
                set track [dict get $lane $net]
                lappend metals [list metal2 {*}$pad [expr {$track + 0.32}]]
                lappend vias [list via1 [expr {$middle - 0.48}] [expr {$track + 0.03}] [expr {$middle - 0.22}] [expr {$track + 0.29}]]
                set reach [list [expr {$middle - 0.56}] [expr {$middle - 0.14}]]
                if {[dict exists $farthest $row,$net]} {
                    lassign [dict get $farthest $row,$net] low high
                    set reach [list [expr {min($low, [lindex $reach 0])}] [expr {max($high, [lindex $reach 1])}]]
                }
                dict set farthest $row,$net $reach
            }

            # Tie a dummy's top plate to its tab, or join an active top plate to its street
            if {$group eq "dummy"} {
                lappend metals [list metal4 [expr {$middle + 0.1}] [expr {$y - 0.43}] [expr {$middle + 0.52}] [expr {$y + 0.075}]]
                lappend vias [list via3 [expr {$middle + 0.15}] [expr {$y - 0.41}] [expr {$middle + 0.47}] [expr {$y - 0.09}]]
            } else {
                set top [lindex $groups $group 0]
                set chosen [expr {[lindex $street_nets [expr {$column - 1}]] eq $top ? $column - 1 : $column}]
                set street [lindex $street_x $chosen]
                set stub_y1 [expr {$y + $l / 2.0 - 0.5}]
                set stub_y2 [expr {$y + $l / 2.0 + 0.5}]
                if {$chosen < $column} {
                    lappend metals [list metal4 [expr {$street - $line}] $stub_y1 [expr {$x + 0.075}] $stub_y2]
                } else {
                    lappend metals [list metal4 [expr {$x + $w - 0.075}] $stub_y1 [expr {$street + $line}] $stub_y2]
                }
            }
        }
    }

    # Lay the bottom tracks on metal1, from each net's own side to its farthest unit
    set last_unit_x [expr {$x0 + $last_x * $pitch_x}]
    set dummy_west [list [expr {$x0 + $w / 2.0 - 0.56}] [expr {$x0 + $w / 2.0 - 0.14}]]
    set dummy_east [list [expr {$last_unit_x + $w / 2.0 - 0.56}] [expr {$last_unit_x + $w / 2.0 - 0.14}]]
    set collector [dict create]
    set side_of [dict create]
    dict for {side nets} $on_side {
        foreach net $nets inset {0.3 1.0} {
            if {$net eq {}} {
                continue
            }
            if {$side eq "west"} {
                dict set collector $net [list [expr {$x0 + $inset}] [expr {$x0 + $inset + 0.4}]]
            } else {
                dict set collector $net [list [expr {$last_unit_x + $w - $inset - 0.4}] [expr {$last_unit_x + $w - $inset}]]
            }
            dict set side_of $net $side
        }
    }
    set spans [dict create]
    dict for {key reach} $farthest {
        lassign [split $key ,] row net
        set track [dict get [lindex $track_y $row] $net]
        if {$net eq $dummy} {
            set from [lindex $dummy_west 0]
            set to [lindex $dummy_east 1]
            foreach edge [list $dummy_west $dummy_east] {
                lappend vias [list via1 [expr {[lindex $edge 0] + 0.08}] [expr {$track + 0.03}] \
                    [expr {[lindex $edge 1] - 0.08}] [expr {$track + 0.29}]]
            }
        } else {
            set edge [dict get $collector $net]
            if {[dict get $side_of $net] eq "west"} {
                set from [lindex $edge 0]
                set to [lindex $reach 1]
            } else {
                set from [lindex $reach 0]
                set to [lindex $edge 1]
            }
            lappend vias [list via1 [expr {[lindex $edge 0] + 0.07}] [expr {$track + 0.03}] \
                [expr {[lindex $edge 1] - 0.07}] [expr {$track + 0.29}]]
            dict lappend spans $net $track
        }
        lappend metals [list metal1 $from $track $to [expr {$track + 0.32}]]
    }

    # Join each bottom net's tracks on a metal2 collector, with a strap out to its port beyond the ring
    set ports [dict create]
    set middle_y $centre_y
    set bottom_ports [dict create]
    set collectors [dict create]
    set exit_low [expr {$y0 - 0.8}]
    foreach net $bottoms {
        set side [dict get $side_of $net]
        if {![dict exists $spans $net]} {
            error "mim_array: $net has no track"
        }
        lassign [dict get $collector $net] edge_1 edge_2
        if {$net in $south} {
            set low $exit_low
            set high [expr {[tcl::mathfunc::max {*}[dict get $spans $net]] + 0.32}]
            lappend metals [list metal2 $edge_1 $low $edge_2 $high]
            dict set collectors $net [list $edge_1 $low $edge_2 $high]
            dict set bottom_ports $net [list metal2 [expr {($edge_1 + $edge_2) / 2.0}] [expr {$low + 0.2}]]
            continue
        }
        set low [expr {min([tcl::mathfunc::min {*}[dict get $spans $net]], $middle_y - 0.2)}]
        set high [expr {max([tcl::mathfunc::max {*}[dict get $spans $net]] + 0.32, $middle_y + 0.2)}]
        lappend metals [list metal2 $edge_1 $low $edge_2 $high]
        dict set collectors $net [list $edge_1 $low $edge_2 $high]
        if {$side eq "west"} {
            set outer [expr {$x0 - $plate - 0.5}]
            lappend metals [list metal2 $outer [expr {$middle_y - 0.2}] $edge_2 [expr {$middle_y + 0.2}]]
            dict set bottom_ports $net [list metal2 [expr {$outer + 0.25}] $middle_y]
        } else {
            set outer [expr {$last_unit_x + $w + $plate + 0.5}]
            lappend metals [list metal2 $edge_1 [expr {$middle_y - 0.2}] $outer [expr {$middle_y + 0.2}]]
            dict set bottom_ports $net [list metal2 [expr {$outer - 0.25}] $middle_y]
        }
    }
    set dummy_top [expr {[dict get [lindex $track_y $last_y] $dummy] + 0.32}]
    foreach edge [list $dummy_west $dummy_east] {
        lappend metals [list metal2 [lindex $edge 0] [expr {$y0 - 0.48}] [lindex $edge 1] $dummy_top]
    }

    # Join the lines on metal4 collectors, one top net leaving at the bottom and the other at the top
    set left [expr {[lindex $street_x 0] - $line}]
    set right [expr {[lindex $street_x end] + $line}]
    lappend metals [list metal4 $left $bottom_low $right $bottom_high]
    lappend metals [list metal4 $left $top_low $right $top_high]
    set first_row_y [expr {$y0 + $pitch_y}]
    set last_row_top [expr {$y0 + $rows * $pitch_y + $l}]
    foreach net $street_nets place $street_x {
        if {[llength $tops] == 1} {
            set span [list $bottom_low $top_high]
        } elseif {$net eq [lindex $tops 0]} {
            set span [list $bottom_low $last_row_top]
        } else {
            set span [list $first_row_y $top_high]
        }
        lappend metals [list metal4 [expr {$place - $line}] [lindex $span 0] [expr {$place + $line}] [lindex $span 1]]
    }
    set exit_high [expr {$y0 + $last_y * $pitch_y + $l + $plate + 0.5}]
    set outer_west [expr {$x0 - $plate - 0.5}]
    set outer_east [expr {$last_unit_x + $w + $plate + 0.5}]
    set lines [dict create]
    foreach net $tops end {bottom top} {
        if {$net eq {}} {
            continue
        }
        set line_y [expr {$end eq "bottom" ? [list $bottom_low $bottom_high] : [list $top_low $top_high]}]
        dict set lines $net [list $left [lindex $line_y 0] $right [lindex $line_y 1]]

        # Carry the collector line out through a side ring column where asked
        if {[dict exists $exits $net]} {
            lassign $line_y line_low line_high
            if {[dict get $exits $net] eq "west"} {
                lappend metals [list metal4 $outer_west $line_low $left $line_high]
                dict set ports $net [list metal4 [expr {$outer_west + 0.15}] [expr {($line_low + $line_high) / 2.0}]]
            } else {
                lappend metals [list metal4 $right $line_low $outer_east $line_high]
                dict set ports $net [list metal4 [expr {$outer_east - 0.15}] [expr {($line_low + $line_high) / 2.0}]]
            }
            continue
        }
        set chosen {}
        foreach street_net $street_nets place $street_x {
            if {$street_net eq $net && ($chosen eq {} || abs($place - $centre_x) < abs($chosen - $centre_x) - 0.001)} {
                set chosen $place
            }
        }
        if {$end eq "bottom"} {
            lappend metals [list metal4 [expr {$chosen - $line}] $exit_low [expr {$chosen + $line}] $bottom_high]
            dict set ports $net [list metal4 $chosen [expr {$exit_low + 0.15}]]
        } else {
            lappend metals [list metal4 [expr {$chosen - $line}] $top_low [expr {$chosen + $line}] $exit_high]
            dict set ports $net [list metal4 $chosen [expr {$exit_high - 0.15}]]
        }
    }
    dict for {net place} $bottom_ports {
        dict set ports $net $place
    }
    dict set ports $dummy [list metal2 [expr {[lindex $dummy_west 0] + 0.21}] [expr {$y0 + 0.4}]]

    # Paint the metals before the vias, so that no via is painted over
    set bbox [list [expr {$x0 - $plate}] [expr {$y0 - $plate}] \
        [expr {$last_unit_x + $w + $plate}] [expr {$y0 + $last_y * $pitch_y + $l + $plate}]]
    foreach shape [list {*}$metals {*}$vias] {
        paint_rect {*}$shape
        lassign $shape - sx1 sy1 sx2 sy2
        lassign $bbox bx1 by1 bx2 by2
        set bbox [list [expr {min($bx1, $sx1)}] [expr {min($by1, $sy1)}] [expr {max($bx2, $sx2)}] [expr {max($by2, $sy2)}]]
    }

    # Write the subcircuit body, one line per unit
    set devices {}
    set serial 0
    foreach group $summary {
        foreach place [dict get $group units] {
            lappend devices "XC[incr serial] [dict get $group top] [dict get $group bottom] sky130_fd_pr__cap_mim_m3_1 W=$w L=$l"
        }
    }
    set serial 0
    foreach place $dummies {
        lappend devices "XD[incr serial] $dummy $dummy sky130_fd_pr__cap_mim_m3_1 W=$w L=$l"
    }
    puts [format "mim_array: %d x %d active units in a ring of %d dummies, %d dummies inside" \
        $columns $rows [expr {2 * ($columns + $rows) + 4}] [expr {[llength $dummies] - 2 * ($columns + $rows) - 4}]]

    return [dict create \
        ports $ports \
        devices $devices \
        bbox $bbox \
        centre [list $centre_x $centre_y] \
        pitch [list $pitch_x $pitch_y] \
        grid [list $columns $rows] \
        groups $summary \
        dummies $dummies \
        collectors $collectors \
        lines $lines]
}
