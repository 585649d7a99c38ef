# OTA core layout

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]

# Finger width of a sized device
proc finger_width {device} {
    global size
    return [expr {double($size($device,w)) / $size($device,nf)}]
}

# Spread count items over parts as evenly as possible
proc spread {count parts} {
    set shares {}
    for {set index 0} {$index < $parts} {incr index} {
        lappend shares [expr {$count / $parts + ($index < $count % $parts ? 1 : 0)}]
    }
    return $shares
}

# Strip and gate tokens of count fingers sharing their drains in pairs
proc finger_block {count source drain gate} {
    set tokens [list $source]
    for {set index 0} {$index < $count} {incr index} {
        lappend tokens $gate [expr {$index % 2 == 0 ? $drain : $source}]
    }
    return $tokens
}

# Strip and gate tokens of a series stack from top to bottom
proc stack_block {count top bottom gate} {
    set tokens [list $top $gate]
    for {set index 1} {$index < $count} {incr index} {
        lappend tokens - $gate
    }
    lappend tokens $bottom
    return $tokens
}

# Join blocks, sharing a strip where the nets meet and breaking the diffusion where they do not
proc join_blocks {blocks} {
    set tokens {}
    foreach block $blocks {
        if {[llength $block] < 3} {
            continue
        }
        if {![llength $tokens]} {
            set tokens $block
        } elseif {[lindex $tokens end] eq [lindex $block 0]} {
            lappend tokens {*}[lrange $block 1 end]
        } else {
            lappend tokens | {*}$block
        }
    }
    return $tokens
}

# Row of devices sharing one source, each part being {count drain gate}.
# The odd finger of each of the first two odd parts goes to a row end with
# its drain outward, so that the rest stays in drain-sharing pairs.
proc shared_source {source parts} {
    set ends {}
    set blocks {}
    foreach part $parts {
        lassign $part count drain gate
        if {$count % 2 && [llength $ends] < 2} {
            lappend ends [list $drain $gate]
            incr count -1
        }
        lappend blocks [finger_block $count $source $drain $gate]
    }
    if {[llength $ends] > 0} {
        lassign [lindex $ends 0] drain gate
        set blocks [linsert $blocks 0 [list $drain $gate $source]]
    }
    if {[llength $ends] > 1} {
        lassign [lindex $ends 1] drain gate
        lappend blocks [list $source $gate $drain]
    }
    return [join_blocks $blocks]
}

# Row description: nets routed to the left and right trunks, and supply
# nets dropped onto the tap ring on the named side
proc row {arguments left right rings} {
    return [dict create args $arguments left $left right $right ring $rings]
}

# Measure a band, its rows side by side 1 um apart
proc measure {band} {
    set placed {}
    set bx1 {}
    foreach item $band {
        lassign [dict get [mos_row 0 0 {*}[dict get $item args] -dry 1] bbox] rx1 ry1 rx2 ry2
        if {$bx1 eq {}} {
            lassign [list $rx1 $ry1 $rx2 $ry2] bx1 by1 bx2 by2
            set dx 0
        } else {
            set dx [expr {$bx2 + 1.0 - $rx1}]
            set bx2 [expr {$rx2 + $dx}]
            set by1 [expr {min($by1, $ry1)}]
            set by2 [expr {max($by2, $ry2)}]
        }
        lappend placed [dict set item dx $dx]
    }
    return [list $placed [list $bx1 $by1 $bx2 $by2]]
}

# Width of the widest band
proc widest {bands} {
    set width 0
    foreach band $bands {
        lassign [lindex [measure $band] 1] bx1 by1 bx2 by2
        set width [expr {max($width, $bx2 - $bx1)}]
    }
    return $width
}

# Draw a stack of bands inside shared tap rings, from y up
proc draw_bands {bands y inner type} {
    global clear tap ring_strips
    set drawn {}
    foreach band [lreverse $bands] {
        lassign [measure $band] placed box
        lassign $box bx1 by1 bx2 by2
        set shift [expr {-($bx1 + $bx2) / 2.0}]
        set y0 [expr {$y + $clear - $by1}]
        set top [expr {$y + $by2 - $by1 + 2 * $clear}]
        guard_ring -$inner $y $inner $top -type $type -well [expr {$type eq "n"}]
        lappend ring_strips [list $type [expr {$y - $tap}] $y]
        foreach item $placed {
            lappend drawn [list $item [mos_row [expr {$shift + [dict get $item dx]}] $y0 {*}[dict get $item args]] $inner]
        }
        set y [expr {$top + $tap}]
    }
    lappend ring_strips [list $type [expr {$y - $tap}] $y]
    return [list $y $drawn]
}

# Carry metal2 from x to the far edge of a net's trunk
proc arrive {net x y1 y2} {
    global trunks arrivals
    lassign [dict get $trunks $net] tx1 tx2
    if {$tx2 < $x} {
        paint_rect metal2 $tx1 $y1 $x $y2
    } else {
        paint_rect metal2 $x $y1 $tx2 $y2
    }
    dict lappend arrivals $net [list $y1 $y2]
}

# Draw a decoupling bank over the well between y1 and y2, or up to limit
# where it needs more room, its plate dropped onto the tap ring sides and
# its top plate carried to its trunk along a ring strip
proc draw_bank {net inner y1 y2 limit strips} {
    global size tap trunks
    set w $size(decap,w)
    set l $size(decap,l)
    set units $size(decap,units)
    set columns [expr {max(1, int((2 * $inner - 0.6 + 1.0) / ($w + 1.0)))}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set bank_w [expr {$columns * $w + ($columns - 1) * 1.0}]
    set bank_h [expr {$rows * $l + ($rows - 1) * 1.0}]
    if {$bank_h > $y2 - $y1 - 0.6} {
        set y2 $limit
    }
    if {$bank_h > $y2 - $y1 - 0.6} {
        error "$units decoupling units of $w x $l um do not fit over the block"
    }
    # Centre the bank on the strip nearest the middle of the well
    set middle [expr {($y1 + $y2) / 2.0}]
    set centre {}
    foreach strip $strips {
        set strip_centre [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
        if {$centre eq {} || abs($strip_centre - $middle) < abs($centre - $middle)} {
            set centre $strip_centre
        }
    }
    set cy1 [expr {max($y1 + 0.3, min($centre - $bank_h / 2.0, $y2 - 0.3 - $bank_h))}]
    set cy2 [expr {$cy1 + $bank_h}]
    set cx1 [expr {-$bank_w / 2.0}]
    set cx2 [expr {$cx1 + $bank_w}]

    # Pick the ring strips under the plate
    set inside {}
    foreach strip $strips {
        lassign $strip sy1 sy2
        if {$sy1 > $cy1 && $sy2 < $cy2} {
            lappend inside $strip
        }
    }
    if {![llength $inside]} {
        error "the $net bank covers no ring strip"
    }

    # Plate, units and the joined top plate
    set px [expr {$inner + $tap}]
    paint_rect metal3 -$px [expr {$cy1 - 0.14}] $px [expr {$cy2 + 0.14}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set ux [expr {$cx1 + ($unit % $columns) * ($w + 1.0) - 0.14}]
        set uy [expr {$cy1 + ($unit / $columns) * ($l + 1.0) - 0.14}]
        mim_unit $ux $uy -w $w -l $l
    }
    # Join the top plates in one metal4 sheet, since narrow joints between
    # them fall foul of the wide-metal halo rule
    paint_rect metal4 [expr {$cx1 + 0.075}] [expr {$cy1 + 0.075}] [expr {$cx2 - 0.075}] [expr {$cy2 - 0.075}]

    # Drop the plate onto both ring sides at every strip under it
    foreach strip $inside {
        lassign $strip sy1 sy2
        foreach side [list [expr {-$inner - $tap}] $inner] {
            set sx1 $side
            set sx2 [expr {$side + $tap}]
            paint_rect metal2 $sx1 $sy1 $sx2 $sy2
            paint_rect via1 [expr {$sx1 + 0.075}] [expr {$sy1 + 0.075}] [expr {$sx2 - 0.075}] [expr {$sy2 - 0.075}]
            paint_rect via2 [expr {$sx1 + 0.065}] [expr {$sy1 + 0.065}] [expr {$sx2 - 0.065}] [expr {$sy2 - 0.065}]
        }
    }

    # Carry the top plate to its trunk along the middle strip
    lassign [lindex $inside [expr {[llength $inside] / 2}]] sy1 sy2
    lassign [dict get $trunks $net] tx1 tx2
    set yc [expr {($sy1 + $sy2) / 2.0}]
    via_stack [expr {$tx1 - 0.1}] [expr {$yc - 0.3}] [expr {$tx2 + 0.1}] [expr {$yc + 0.3}] metal1 metal4
    paint_rect metal4 [expr {$tx1 - 0.1}] [expr {$yc - 0.3}] [expr {$cx1 + 1.0}] [expr {$yc + 0.3}]
    return [list [expr {$yc - 0.3}] [expr {$yc + 0.3}] [expr {$cy2 + 0.14}]]
}

# Exit with a failing status on any error, which Magic would otherwise
# report and then carry on past
if {[catch {
    # Read the primitives and the sizes
    foreach file [lsort [glob -directory [file join $root primitives] *.tcl]] {
        source $file
    }
    source [file join $root design lna_sizes.tcl]
    set output [file join $root build layout]
    file mkdir $output
    cellname rename (UNNAMED) lna_ota
    puts "lna_ota: building from [file join design lna_sizes.tcl]"

    # Check the matched devices
    foreach group {{m1 mp1} {m2 mc1} {mb mr ms}} {
        set reference [lindex $group 0]
        foreach device [lrange $group 1 end] {
            if {abs([finger_width $device] - [finger_width $reference]) > 1e-6 || $size($device,l) != $size($reference,l)} {
                error "$device and $reference are matched but their fingers differ"
            }
        }
    }
    if {$size(m1,nf) != 20 * $size(mp1,nf)} {
        puts "lna_ota: note, M1 to MP1 is $size(m1,nf):$size(mp1,nf) fingers"
    }

    # NMOS bands, the mirror with MR split about MB and MS
    set pairs [expr {$size(mr,nf) / 2}]
    set outer_pairs [expr {$pairs / 2}]
    set mirror [shared_source VSS [list \
        [list [expr {2 * $outer_pairs + $size(mr,nf) % 2}] VREFP IBIAS] \
        [list $size(mb,nf) IBIAS IBIAS] \
        [list [expr {2 * ($pairs - 2 * $outer_pairs)}] VREFP IBIAS] \
        [list $size(ms,nf) VCASP IBIAS] \
        [list [expr {2 * $outer_pairs}] VREFP IBIAS]]]
    set nmos_bands [list \
        [list [row [list -type n -w [finger_width m3] -l $size(m3,l) \
            -pattern [finger_block $size(m3,nf) XN OUT VCASN] -over {XN OUT}] {VCASN} {XN OUT} {}]] \
        [list \
            [row [list -type n -w $size(mna,w) -l $size(mna,l) \
                -pattern [stack_block $size(mna,stack) VCASN VSS VCASN] -above {VCASN VSS}] {VCASN} {} {VSS left}] \
            [row [list -type n -w [finger_width m4] -l $size(m4,l) \
                -pattern [finger_block $size(m4,nf) VSS XN GN] -over {VSS XN}] {} {GN XN} {VSS right}]] \
        [list [row [list -type n -w [finger_width mb] -l $size(mb,l) \
            -pattern $mirror -above {VSS IBIAS VREFP VCASP}] {IBIAS VREFP VCASP} {} {VSS left VSS right}]]]

    # Input pair rows, MP1 in the middle of each. Both halves of M1 get an even
    # count where they can, so that every dummy sits on VDD.
    set input_rows [expr {max(1, round($size(m1,nf) / 40.0))}]
    set input {}
    foreach count [spread $size(m1,nf) $input_rows] reference [spread $size(mp1,nf) $input_rows] {
        set left [expr {2 * ($count / 4)}]
        set pattern [shared_source VDD [list [list $left XP GP] [list $reference XR VREFP] [list [expr {$count - $left}] XP GP]]]
        lappend input [list [row [list -type p -w [finger_width m1] -l $size(m1,l) -pattern $pattern \
            -gateside {GP bottom VREFP top} -over {VDD XP XR}] {GP VREFP XP XR} {} {VDD left VDD right}]]
    }

    # Cascode rows, as few as fit the width the other bands need; the NMOS
    # bands sit inside 3.1 um more of rings than the PMOS ones. Even halves of
    # M2 keep OUT off the island ends, where a dummy would load it.
    set budget [expr {max([widest $input], [widest $nmos_bands] - 3.1)}]
    for {set cascode_rows 1} {$cascode_rows <= $size(m2,nf)} {incr cascode_rows} {
        set cascode {}
        foreach count [spread $size(m2,nf) $cascode_rows] reference [spread $size(mc1,nf) $cascode_rows] {
            set left [expr {2 * ($count / 4)}]
            set pattern [join_blocks [list \
                [finger_block $left XP OUT VCASP] \
                [finger_block $reference XR VREFP VCASP] \
                [lreverse [finger_block [expr {$count - $left}] XP OUT VCASP]]]]
            lappend cascode [list [row [list -type p -w [finger_width m2] -l $size(m2,l) -pattern $pattern \
                -over {XP XR VREFP OUT}] {VCASP XP XR VREFP} {OUT} {}]]
        }
        if {[widest $cascode] <= $budget} {
            break
        }
    }

    # PMOS bands from the top, the bias stacks first
    set stacks [join_blocks [list \
        [stack_block $size(mpa,stack) VCASP VDD VCASP] \
        [stack_block $size(mpb,stack) VDD VCASN VCASP]]]
    set pmos_bands [list [list [row [list -type p -w $size(mpa,w) -l $size(mpa,l) -pattern $stacks \
        -above {VCASP VDD VCASN}] {VCASP VCASN} {} {VDD left VDD right}]]]
    lappend pmos_bands {*}$input {*}$cascode
    puts "lna_ota: [llength $input] input rows, [llength $cascode] cascode rows"

    # Block width, PMOS and deep n-well rings lining up at the outer n-well edge
    set clear 0.3
    set tap 0.41
    set pmos_need [expr {[widest $pmos_bands] + 2 * ($clear + $tap + 0.18)}]
    set nmos_need [expr {[widest $nmos_bands] + 2 * ($clear + $tap + 0.3 + 1.43)}]
    set half [expr {ceil(max($pmos_need, $nmos_need) * 100) / 200.0}]

    # NMOS bands in the deep n-well
    set ring_strips {}
    puts "lna_ota: drawing the NMOS devices"
    set hole_x [expr {$half - 1.43}]
    set nmos_inner [expr {$hole_x - $clear - $tap}]
    lassign [draw_bands $nmos_bands [expr {1.43 + $clear + $tap}] $nmos_inner p] nmos_top nmos_rows
    set hole_top [expr {$nmos_top + $clear}]
    set well [deep_nwell -$hole_x 1.43 $hole_x $hole_top -tapedge 0.18]

    # PMOS bands above, their lowest ring sharing the deep n-well tap
    puts "lna_ota: drawing the PMOS devices"
    set pmos_inner [expr {$half - 0.59}]
    lassign [draw_bands $pmos_bands [lindex [dict get $well tap] 3] $pmos_inner n] pmos_top pmos_rows
    set block_top [expr {$pmos_top + 0.18}]

    # Trunks in the side channels, innermost first
    set trunk_width 0.4
    set trunks {}
    set x [expr {-$half - 0.25}]
    foreach net {GP XP XR VREFP IBIAS VCASP VCASN} {
        dict set trunks $net [list [expr {$x - $trunk_width}] $x]
        set x [expr {$x - 2 * $trunk_width}]
    }
    set left_edge [expr {$x + $trunk_width}]
    set x [expr {$half + 0.25}]
    foreach net {OUT XN GN} {
        dict set trunks $net [list $x [expr {$x + $trunk_width}]]
        set x [expr {$x + 2 * $trunk_width}]
    }
    set right_edge [expr {$x - $trunk_width}]

    # Route the rows to the trunks and to their tap rings
    set arrivals {}
    puts "lna_ota: routing"
    foreach entry [concat $nmos_rows $pmos_rows] {
        lassign $entry item drawn ring_x
        dict for {net rect} [dict get $drawn bus] {
            lassign $rect bx1 by1 bx2 by2
            if {$net in [dict get $item left]} {
                arrive $net $bx1 $by1 $by2
            } elseif {$net in [dict get $item right]} {
                arrive $net $bx2 $by1 $by2
            }
            foreach {ring_net end} [dict get $item ring] {
                if {$ring_net ne $net} {
                    continue
                }
                if {$end eq "left"} {
                    paint_rect metal2 [expr {-$ring_x - $tap}] $by1 $bx1 $by2
                    paint_rect via1 [expr {-$ring_x - $tap + 0.075}] $by1 [expr {-$ring_x - 0.075}] $by2
                } else {
                    paint_rect metal2 $bx2 $by1 [expr {$ring_x + $tap}] $by2
                    paint_rect via1 [expr {$ring_x + 0.075}] $by1 [expr {$ring_x + $tap - 0.075}] $by2
                }
            }
        }
        dict for {net straps} [dict get $drawn gate] {
            foreach strap $straps {
                lassign $strap sx1 sy1 sx2 sy2
                set cy [expr {($sy1 + $sy2) / 2.0}]
                if {$net in [dict get $item left]} {
                    paint_rect via1 [expr {$sx1 + 0.03}] [expr {$cy - 0.13}] [expr {$sx1 + 0.29}] [expr {$cy + 0.13}]
                    arrive $net [expr {$sx1 + 0.32}] [expr {$cy - 0.13}] [expr {$cy + 0.13}]
                } else {
                    paint_rect via1 [expr {$sx2 - 0.29}] [expr {$cy - 0.13}] [expr {$sx2 - 0.03}] [expr {$cy + 0.13}]
                    arrive $net [expr {$sx2 - 0.32}] [expr {$cy - 0.13}] [expr {$cy + 0.13}]
                }
            }
        }
    }

    # Sort the ring strips between bands, free of metal2 in the channels
    set pmos_strips {}
    set nmos_strips {}
    foreach strip $ring_strips {
        lassign $strip type y1 y2
        if {$type eq "n"} {
            lappend pmos_strips [list $y1 $y2]
        } else {
            lappend nmos_strips [list $y1 $y2]
        }
    }

    # Outer substrate ring
    set outer_w 0.6
    set outer_x1 [expr {$left_edge - 0.4 - $outer_w}]
    set outer_x2 [expr {$right_edge + 0.4 + $outer_w}]
    set outer_y1 -0.5
    set outer_y2 [expr {$block_top + 0.5}]
    guard_ring [expr {$outer_x1 + $outer_w}] $outer_y1 [expr {$outer_x2 - $outer_w}] $outer_y2 -type p -width $outer_w

    # Tie the deep n-well p-rings to the outer ring on the right
    foreach strip [lrange $nmos_strips 1 end-1] {
        lassign $strip y1 y2
        paint_rect metal2 $nmos_inner $y1 $outer_x2 $y2
        paint_rect via1 [expr {$outer_x2 - 0.43}] [expr {$y1 + 0.075}] [expr {$outer_x2 - 0.17}] [expr {$y2 - 0.075}]
        paint_rect via1 [expr {$nmos_inner + 0.075}] [expr {$y1 + 0.075}] [expr {$nmos_inner + $tap - 0.075}] [expr {$y2 - 0.075}]
    }

    # Decoupling banks over the wells, the VCASN one reaching up over the
    # PMOS rows when the deep n-well is too short for it
    puts "lna_ota: drawing the decoupling capacitors"
    set pmos_region_y1 [lindex [lindex $pmos_strips 0] 1]
    set pmos_region_y2 [lindex [lindex $pmos_strips end] 0]
    set nmos_region_y1 [lindex [lindex $nmos_strips 0] 1]
    set nmos_region_y2 [lindex [lindex $nmos_strips end] 0]
    set stack_spans {}
    lassign [draw_bank VCASN $nmos_inner $nmos_region_y1 $nmos_region_y2 $pmos_region_y2 $nmos_strips] low high plate_top
    dict set stack_spans VCASN [list $low $high]
    set floor [expr {max($pmos_region_y1, $plate_top + 1.5)}]
    lassign [draw_bank VCASP $pmos_inner $floor $pmos_region_y2 $pmos_region_y2 $pmos_strips] low high
    dict set stack_spans VCASP [list $low $high]

    # Draw the trunks with a via at every arrival
    set labels {}
    dict for {net trunk} $trunks {
        lassign $trunk tx1 tx2
        set spans [dict get $arrivals $net]
        if {[dict exists $stack_spans $net]} {
            lappend spans [dict get $stack_spans $net]
        }
        set low 1e9
        set high -1e9
        foreach span $spans {
            lassign $span y1 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        paint_rect metal1 $tx1 [expr {$low - 0.1}] $tx2 [expr {$high + 0.1}]
        foreach span [dict get $arrivals $net] {
            lassign $span y1 y2
            paint_rect via1 [expr {$tx1 + 0.07}] $y1 [expr {$tx2 - 0.07}] $y2
        }
        dict set labels $net [list [expr {($tx1 + $tx2) / 2.0}] [expr {$low - 0.05}]]
    }
    dict set labels VDD [list 0 [expr {$pmos_top - 0.05}]]
    dict set labels VSS [list [expr {($outer_x1 + $outer_x2) / 2.0}] [expr {$outer_y1 - 0.05}]]

    # Label the ports in the schematic's order, each on bare metal1
    puts "lna_ota: labelling ports"
    set index 0
    foreach net {VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN} {
        lassign [dict get $labels $net] lx ly
        set point [expr {round($lx / 0.005)}]i
        set level [expr {round($ly / 0.005)}]i
        box values $point $level $point $level
        label $net c metal1
        port make [incr index]
    }

    # Write the layout
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set unit [cif scale out]
    puts "lna_ota: cell is [format %.2f [expr {($bx2 - $bx1) * $unit}]] x [format %.2f [expr {($by2 - $by1) * $unit}]] um"
    gds write [file join $output lna_ota.gds]
    save [file join $output lna_ota]
    puts "lna_ota: wrote [file join build layout lna_ota.gds] and lna_ota.mag"
} problem]} {
    puts "lna_ota: error: $problem"
    exit 1
}
quit -noprompt
