# Multi-finger LVT transistor row

# A pattern such as "VDD GP XP GP VDD" alternates strip and gate nets. A "|"
# breaks the diffusion into islands and a "-" strip is left bare, which makes
# a series stack. A gate may be given as {NET LENGTH} to override -l. The
# dummies at each island end take the length of the gate beside them and are
# tied to the strip beside them. Inner strips of a -diode net are tied to
# that net's gate bar, which makes diodes of the fingers beside them. A strip
# under an -over bus gets metal1 only at its via, which keeps drain to source
# coupling low. Inner strips of a -partial net are contacted only over -span
# um about their bus, which cuts their coupling to the gates beside them at
# the cost of some diffusion resistance. Each returned finger gives its gate
# net, the strip nets on either side, its centre x and its length.
proc mos_row {x y args} {
    set opt [dict merge {
        -type n -w 1.0 -l 0.5 -pattern {} -gateside {} -dummyside top
        -over {} -above {} -below {} -bus 0.5 -partial {} -span 1.5 -diode {} -dry 0
    } $args]
    set type [dict get $opt -type]
    set w [dict get $opt -w]
    set l [dict get $opt -l]
    set dummy_side [dict get $opt -dummyside]
    set bus_height [dict get $opt -bus]

    if {$type eq "n"} {
        lassign {ndiff ndiffc nfetlvt} diff_type contact_type fet_type
    } elseif {$type eq "p"} {
        lassign {pdiff pdiffc pfetlvt} diff_type contact_type fet_type
    } else {
        error "mos_row: type must be n or p, not $type"
    }
    if {$w < 0.42} {
        error "mos_row: finger width $w is below the LVT minimum"
    }
    set span [dict get $opt -span]
    foreach net [dict get $opt -partial] {
        if {$net ni [dict get $opt -over]} {
            error "mos_row: partly contacted net $net has no bus over the row"
        }
        if {$span < $bus_height + 0.16} {
            error "mos_row: a $span um contact span does not reach past the $bus_height um bus"
        }
    }

    # Rule-derived dimensions
    set cut 0.17
    set cut_to_gate 0.055
    set outer 0.29
    set gap 0.30
    set cut_to_diff 0.235
    set neck 0.1
    set endcap 0.13
    set head_over 0.08
    set pc_low $cut_to_diff
    set pc_high [expr {$cut_to_diff + $cut}]
    set zone [expr {$pc_high + $head_over}]

    # Split the pattern into islands
    set islands {}
    set current {}
    foreach token [dict get $opt -pattern] {
        if {$token eq "|"} {
            lappend islands $current
            set current {}
        } else {
            lappend current $token
        }
    }
    lappend islands $current
    foreach island $islands {
        set count [llength $island]
        if {$count < 3 || $count % 2 == 0} {
            error "mos_row: island '$island' must alternate strips and gates and end on a strip"
        }
        if {[lindex $island 0] eq "-" || [lindex $island end] eq "-"} {
            error "mos_row: island '$island' must end on contacted strips"
        }
    }

    # Split a gate token into its net and length
    set split_gate {{token l} {
        lassign $token net length
        if {$length eq {}} {
            set length $l
        }
        if {$length < 0.15} {
            error "mos_row: gate length $length of $net is below the LVT minimum"
        }
        return [list $net $length]
    }}

    # Strip width between gates of two lengths, set by the contact or by the
    # poly spacing of their heads
    set strip_width {{left right cut cut_to_gate} {
        set overhang 0.0
        foreach length [list $left $right] {
            set overhang [expr {$overhang + (max($length, 0.27) - $length) / 2.0}]
        }
        return [expr {max(2 * $cut_to_gate + $cut, $overhang + 0.21)}]
    }}

    # Lay out strips and gates along x
    set strips {}
    set gates {}
    set fingers {}
    set spans {}
    set cx $x
    foreach island $islands {
        set start $cx
        set first [lindex $island 0]
        set last [lindex $island end]

        # Gate lengths of the island, each dummy taking its neighbour's
        set lengths {}
        foreach {strip_net token} [lrange $island 0 end-1] {
            lappend lengths [lindex [apply $split_gate $token $l] 1]
        }
        set lengths [list [lindex $lengths 0] {*}$lengths [lindex $lengths end]]

        lappend strips [list $first $cx [expr {$cx + $outer}] left [llength $gates]]
        set cx [expr {$cx + $outer}]
        set length [lindex $lengths 0]
        lappend gates [list $first $cx [expr {$cx + $length}] 1]
        set cx [expr {$cx + $length}]
        set index 0
        foreach token $island {
            set position [expr {$index / 2}]
            if {$index % 2 == 0} {
                set kind [expr {$token eq "-" ? "series" : "inner"}]
                set width [apply $strip_width [lindex $lengths $position] [lindex $lengths [expr {$position + 1}]] \
                    $cut $cut_to_gate]
                lappend strips [list $token $cx [expr {$cx + $width}] $kind]
                set cx [expr {$cx + $width}]
            } else {
                lassign [apply $split_gate $token $l] net length
                lappend gates [list $net $cx [expr {$cx + $length}] 0]
                lappend fingers [list $net [lindex $island [expr {$index - 1}]] \
                    [lindex $island [expr {$index + 1}]] [expr {$cx + $length / 2.0}] $length]
                set cx [expr {$cx + $length}]
            }
            incr index
        }
        set dummy [llength $gates]
        set length [lindex $lengths end]
        lappend gates [list $last $cx [expr {$cx + $length}] 1]
        set cx [expr {$cx + $length}]
        lappend strips [list $last $cx [expr {$cx + $outer}] right $dummy]
        set cx [expr {$cx + $outer}]
        lappend spans [list $start $cx]
        set cx [expr {$cx + $gap}]
    }
    set x_end [expr {$cx - $gap}]
    set y_top [expr {$y + $w}]

    # Resolve which side each gate is contacted on
    set sides {}
    foreach gate $gates {
        lassign $gate net gx1 gx2 dummy
        if {$dummy} {
            lappend sides $dummy_side
        } elseif {[dict exists [dict get $opt -gateside] $net]} {
            lappend sides [dict get [dict get $opt -gateside] $net]
        } else {
            lappend sides bottom
        }
    }
    foreach side {top bottom} other {above below} {
        if {[llength [dict get $opt -$other]] && $side in $sides} {
            foreach gate $gates gate_side $sides {
                if {$gate_side eq $side && ![lindex $gate 3]} {
                    error "mos_row: buses $other the row cross the $side gate contacts"
                }
            }
        }
    }

    # Place the buses
    set buses {}
    set bus_x1 [expr {$x - 0.1}]
    set bus_x2 [expr {$x_end + 0.1}]
    set over [dict get $opt -over]
    if {[llength $over]} {
        set count [llength $over]
        set space [expr {($w - $count * $bus_height) / ($count + 1)}]
        if {$space < 0.3 || $bus_height < 0.26} {
            error "mos_row: $count buses of $bus_height um do not fit over a $w um finger"
        }
        set by [expr {$y + $space}]
        foreach net $over {
            dict set buses $net [list $bus_x1 $by $bus_x2 [expr {$by + $bus_height}] over]
            set by [expr {$by + $bus_height + $space}]
        }
    }
    set by [expr {$y_top + $zone + 0.2}]
    foreach net [dict get $opt -above] {
        dict set buses $net [list $bus_x1 $by $bus_x2 [expr {$by + $bus_height}] above]
        set by [expr {$by + $bus_height + 0.3}]
    }
    set by [expr {$y - $zone - 0.2}]
    foreach net [dict get $opt -below] {
        dict set buses $net [list $bus_x1 [expr {$by - $bus_height}] $bus_x2 $by below]
        set by [expr {$by - $bus_height - 0.3}]
    }

    set shapes {}

    # Draw diffusion, channels and contacted strips
    set centres {}
    foreach item $strips {
        lassign $item net sx1 sx2 kind
        lappend shapes [list $diff_type $sx1 $y $sx2 $y_top]
        switch $kind {
            left { set xc [expr {$sx2 - $cut_to_gate - $cut / 2.0}] }
            right { set xc [expr {$sx1 + $cut_to_gate + $cut / 2.0}] }
            default { set xc [expr {($sx1 + $sx2) / 2.0}] }
        }
        lappend centres $xc
        if {$kind eq "series"} {
            continue
        }
        set cx1 [expr {$xc - $cut / 2.0}]
        set cx2 [expr {$xc + $cut / 2.0}]
        set li_low $y
        set li_high $y_top
        if {$kind eq "inner" && $net in [dict get $opt -partial] && $span < $w} {
            lassign [dict get $buses $net] bx1 by1 bx2 by2
            set li_low [expr {max($y, min(($by1 + $by2 - $span) / 2.0, $y_top - $span))}]
            set li_high [expr {$li_low + $span}]
        }
        lappend shapes [list $contact_type $cx1 [expr {$li_low + 0.08}] $cx2 [expr {$li_high - 0.08}]]
        if {$kind in {left right}} {
            if {$dummy_side eq "top"} {
                set li_high [expr {$y_top + $pc_high}]
            } else {
                set li_low [expr {$y - $pc_high}]
            }
        }
        lappend shapes [list locali $cx1 $li_low $cx2 $li_high]
        if {[dict exists $buses $net] && [lindex [dict get $buses $net] 4] eq "over"} {
            lassign [dict get $buses $net] bx1 by1 bx2 by2
            lappend shapes [list viali $cx1 [expr {$by1 + 0.03}] $cx2 [expr {$by2 - 0.03}]]
        } else {
            lappend shapes [list viali $cx1 [expr {$y + 0.08}] $cx2 [expr {$y_top - 0.08}]]
            lappend shapes [list metal1 [expr {$xc - 0.115}] [expr {$y + 0.02}] [expr {$xc + 0.115}] [expr {$y_top - 0.02}]]
        }
    }

    # Draw gate fingers, heads and contacts
    set pads {}
    foreach gate $gates side $sides {
        lassign $gate net gx1 gx2 dummy
        set xc [expr {($gx1 + $gx2) / 2.0}]
        set head [expr {max($gx2 - $gx1, 0.27)}]
        set hx1 [expr {$xc - $head / 2.0}]
        set hx2 [expr {$xc + $head / 2.0}]
        lappend shapes [list $fet_type $gx1 $y $gx2 $y_top]
        if {$side eq "top"} {
            lappend shapes [list poly $gx1 [expr {$y - $endcap}] $gx2 $y]
            lappend shapes [list poly $gx1 $y_top $gx2 [expr {$y_top + $neck}]]
            lappend shapes [list poly $hx1 [expr {$y_top + $neck}] $hx2 [expr {$y_top + $zone}]]
            set py1 [expr {$y_top + $pc_low}]
            set py2 [expr {$y_top + $pc_high}]
        } else {
            lappend shapes [list poly $gx1 $y_top $gx2 [expr {$y_top + $endcap}]]
            lappend shapes [list poly $gx1 [expr {$y - $neck}] $gx2 $y]
            lappend shapes [list poly $hx1 [expr {$y - $zone}] $hx2 [expr {$y - $neck}]]
            set py1 [expr {$y - $pc_high}]
            set py2 [expr {$y - $pc_low}]
        }
        lappend shapes [list polycont [expr {$xc - $cut / 2.0}] $py1 [expr {$xc + $cut / 2.0}] $py2]
        lappend pads [list $net $xc $py1 $py2 $side $dummy]
    }

    # Tie each dummy gate to its outer strip
    set occupied {top {} bottom {}}
    foreach item $strips xc $centres {
        lassign $item net sx1 sx2 kind dummy
        if {$kind ni {left right}} {
            continue
        }
        lassign [lindex $pads $dummy] pad_net pad_x py1 py2 side
        set jx1 [expr {min($xc - $cut / 2.0, $pad_x - 0.165)}]
        set jx2 [expr {max($xc + $cut / 2.0, $pad_x + 0.165)}]
        lappend shapes [list locali $jx1 $py1 $jx2 $py2]
        dict lappend occupied $side [list $net $jx1 $jx2 $py1 $py2]
    }

    # Join contacted gates of one net into a strapped bar per side
    set bars {}
    foreach pad $pads {
        lassign $pad net xc py1 py2 side dummy
        if {$dummy} {
            continue
        }
        set key [list $net $side]
        if {[dict exists $bars $key]} {
            lassign [dict get $bars $key] bx1 bx2
            dict set bars $key [list [expr {min($bx1, $xc)}] [expr {max($bx2, $xc)}] $py1 $py2]
        } else {
            dict set bars $key [list $xc $xc $py1 $py2]
        }
    }

    # Stretch each diode net's bar over its inner strips and run their
    # local interconnect up to it
    foreach item $strips xc $centres {
        lassign $item net sx1 sx2 kind
        if {$kind ne "inner" || $net ni [dict get $opt -diode]} {
            continue
        }
        set key {}
        foreach side {top bottom} {
            if {[dict exists $bars [list $net $side]]} {
                set key [list $net $side]
                break
            }
        }
        if {$key eq {}} {
            error "mos_row: diode strip $net has no gate bar to tie to"
        }
        lassign [dict get $bars $key] bx1 bx2 py1 py2
        dict set bars $key [list [expr {min($bx1, $xc)}] [expr {max($bx2, $xc)}] $py1 $py2]
        if {[lindex $key 1] eq "top"} {
            lappend shapes [list locali [expr {$xc - $cut / 2.0}] $y_top [expr {$xc + $cut / 2.0}] $py2]
        } else {
            lappend shapes [list locali [expr {$xc - $cut / 2.0}] $py1 [expr {$xc + $cut / 2.0}] $y]
        }
    }

    set straps {}
    dict for {key bar} $bars {
        lassign $key net side
        lassign $bar bx1 bx2 py1 py2
        set lx1 [expr {$bx1 - 0.165}]
        set lx2 [expr {$bx2 + 0.165}]
        foreach taken [dict get $occupied $side] {
            lassign $taken other ox1 ox2
            if {$other ne $net && $lx1 < $ox2 + 0.17 && $ox1 < $lx2 + 0.17} {
                error "mos_row: the $side gate bar of $net runs into $other"
            }
        }
        dict lappend occupied $side [list $net $lx1 $lx2 $py1 $py2]
        lappend shapes [list locali $lx1 $py1 $lx2 $py2]
        set length [expr {max($bx2 - $bx1 + 0.29, 0.4)}]
        set mid [expr {($bx1 + $bx2) / 2.0}]
        set mx1 [expr {$mid - $length / 2.0}]
        set mx2 [expr {$mid + $length / 2.0}]
        lappend shapes [list viali [expr {$mx1 + 0.06}] $py1 [expr {$mx2 - 0.06}] $py2]
        set strap [list $mx1 [expr {$py1 - 0.05}] $mx2 [expr {$py2 + 0.05}]]
        lappend shapes [list metal1 {*}$strap]
        dict lappend straps $net $strap
    }

    # Bridge neighbouring pads of one net that sit too close, and those of a
    # diode net, whose dummy would otherwise float
    foreach side {top bottom} {
        set previous {}
        foreach taken [lsort -real -index 1 [dict get $occupied $side]] {
            lassign $taken net ox1 ox2 oy1 oy2
            if {$previous ne {}} {
                lassign $previous last_net last_x1 last_x2
                if {$last_net eq $net && $ox1 > $last_x2 && ($ox1 - $last_x2 < 0.17 || $net in [dict get $opt -diode])} {
                    lappend shapes [list locali $last_x2 $oy1 $ox1 $oy2]
                }
            }
            set previous $taken
        }
    }

    # Drop via1 from each strip to its bus
    foreach item $strips xc $centres {
        lassign $item net sx1 sx2 kind
        if {$kind eq "series" || ![dict exists $buses $net]} {
            continue
        }
        lassign [dict get $buses $net] bx1 by1 bx2 by2 place
        set vx1 [expr {$xc - 0.13}]
        set vx2 [expr {$xc + 0.13}]
        lappend shapes [list via1 $vx1 $by1 $vx2 $by2]
        switch $place {
            over {
                lappend shapes [list metal1 $vx1 [expr {$by1 - 0.03}] $vx2 [expr {$by2 + 0.03}]]
            }
            above {
                lappend shapes [list metal1 [expr {$xc - 0.115}] [expr {$y_top - 0.02}] [expr {$xc + 0.115}] $by1]
                lappend shapes [list metal1 $vx1 [expr {$by1 - 0.03}] $vx2 [expr {$by2 + 0.03}]]
            }
            below {
                lappend shapes [list metal1 [expr {$xc - 0.115}] $by2 [expr {$xc + 0.115}] [expr {$y + 0.02}]]
                lappend shapes [list metal1 $vx1 [expr {$by1 - 0.03}] $vx2 [expr {$by2 + 0.03}]]
            }
        }
    }
    dict for {net bus} $buses {
        lappend shapes [list metal2 {*}[lrange $bus 0 3]]
    }

    # Paint unless only the extent is wanted
    set bx1 $x
    set by1 $y
    set bx2 $x_end
    set by2 $y_top
    foreach shape $shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        set bx1 [expr {min($bx1, $sx1)}]
        set by1 [expr {min($by1, $sy1)}]
        set bx2 [expr {max($bx2, $sx2)}]
        set by2 [expr {max($by2, $sy2)}]
    }
    if {![dict get $opt -dry]} {
        foreach shape $shapes {
            paint_rect {*}$shape
        }
    }

    set bus_rects {}
    dict for {net bus} $buses {
        dict set bus_rects $net [lrange $bus 0 3]
    }
    return [dict create \
        bbox [list $bx1 $by1 $bx2 $by2] \
        diff [list $x $y $x_end $y_top] \
        islands $spans \
        bus $bus_rects \
        gate $straps \
        fingers $fingers]
}
