# OTA core layout

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]

# Ring and row spacing
set clear 0.3
set tap 0.41
set row_gap 1.0

# Trunk channels, innermost track first. GP and GN share a track, since GP
# spans only the input rows and GN only the NMOS input row.
set channels {left {{GP GN} XP XR D VREFP IBIAS} right {OUT XN VCASP VCASN}}
set trunk_width 0.4
set trunk_pitch 0.8

# Gate and diffusion nets of each multi-finger device
set devices {
    m1 {GP VDD XP} mp1 {VREFP VDD XR} mpd {VREFP VDD VREFP} m2 {VCASP XP OUT}
    mc1 {VCASP XR D} m3 {VCASN XN OUT} m4 {GN VSS XN} mb {IBIAS VSS IBIAS}
    mr {IBIAS VSS D} ms {IBIAS VSS VCASP} mg {VCASN D VREFP}
}

# Finger width of a sized device
proc finger_width {device} {
    global size
    return [expr {double($size($device,w)) / $size($device,nf)}]
}

# Gate token of a device, carrying its own length
proc gate {device net} {
    global size
    return [list $net $size($device,l)]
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

# Row of devices sharing one source, each part being {count drain gate side}.
# The odd finger of an odd part goes to the row end on its side, or to the
# other end where that is taken, with its drain outward, so that the rest
# stays in drain-sharing pairs. A part without a side, or with both ends
# taken, keeps its odd finger in place behind a diffusion break.
proc shared_source {source parts} {
    set ends {left {} right {}}
    set blocks {}
    foreach part $parts {
        lassign $part count drain gate side
        if {$count % 2 && $side ne {}} {
            if {[dict get $ends $side] ne {}} {
                set side [expr {$side eq "left" ? "right" : "left"}]
            }
            if {[dict get $ends $side] eq {}} {
                dict set ends $side [list $drain $gate]
                incr count -1
            }
        }
        lappend blocks [finger_block $count $source $drain $gate]
    }
    if {[dict get $ends left] ne {}} {
        lassign [dict get $ends left] drain gate
        set blocks [linsert $blocks 0 [list $drain $gate $source]]
    }
    if {[dict get $ends right] ne {}} {
        lassign [dict get $ends right] drain gate
        lappend blocks [list $source $gate $drain]
    }
    return [join_blocks $blocks]
}

# Input row of M1 segments, given as finger counts from the left, with a
# pair of MP1 fingers sharing their drain between each two segments and a
# lone MP1 finger, if any, at the left end with its drain outward
proc input_pattern {segments lone} {
    set blocks {}
    if {$lone} {
        lappend blocks [lreverse [finger_block 1 VDD XR [gate mp1 VREFP]]]
    }
    foreach count $segments {
        if {[llength $blocks] > $lone} {
            lappend blocks [finger_block 2 VDD XR [gate mp1 VREFP]]
        }
        lappend blocks [finger_block $count VDD XP [gate m1 GP]]
    }
    return [join_blocks $blocks]
}

# M1 segments of an input row with count MP1 fingers, spread evenly. A row
# of an odd count starts with the lone finger and the M1 fingers that go
# with it. Shifted rows of an even count move the outer pairs halfway to
# the row ends, so that the MP1 fingers cover the width of the array about
# as M1 does.
proc input_segments {count ratio shifted} {
    set pairs [expr {$count / 2}]
    if {$count % 2} {
        if {!$pairs} {
            return [list $ratio]
        }
        set segments [list [expr {2 * $ratio}]]
        for {set index 1} {$index < $pairs} {incr index} {
            lappend segments [expr {2 * $ratio}]
        }
        return [lappend segments $ratio]
    }
    set segments [list $ratio]
    for {set index 1} {$index < $pairs} {incr index} {
        lappend segments [expr {2 * $ratio}]
    }
    lappend segments $ratio
    set shift [expr {$shifted && $pairs > 1 ? 2 * ($ratio / 4) : 0}]
    set inner [expr {$pairs - 1}]
    lset segments 0 [expr {$ratio - $shift}]
    lset segments end [expr {$ratio - $shift}]
    if {$inner % 2} {
        set middle [expr {$pairs / 2}]
        lset segments $middle [expr {[lindex $segments $middle] + 2 * $shift}]
    } elseif {$inner} {
        foreach middle [list [expr {$pairs / 2}] [expr {$pairs / 2 + 1}]] {
            lset segments $middle [expr {[lindex $segments $middle] + $shift}]
        }
    }
    return $segments
}

# Cascode row with its MC1 fingers between two equal halves of M2, or at
# the left or right end, which saves a diffusion break
proc cascode_pattern {references ratio place} {
    set half [expr {$ratio * $references / 2}]
    if {$place eq "middle"} {
        return [join_blocks [list \
            [finger_block $half XP OUT [gate m2 VCASP]] \
            [finger_block $references XR D [gate mc1 VCASP]] \
            [lreverse [finger_block $half XP OUT [gate m2 VCASP]]]]]
    }
    set pattern [join_blocks [list \
        [finger_block $references XR D [gate mc1 VCASP]] \
        [finger_block [expr {2 * $half}] XP OUT [gate m2 VCASP]]]]
    return [expr {$place eq "left" ? $pattern : [lreverse $pattern]}]
}

# Row description, with supply nets dropped onto the tap ring on the named side
proc row {arguments rings} {
    return [dict create args $arguments ring $rings]
}

# Extent of a row drawn at the origin, kept since the floorplan search asks often
proc row_extent {arguments} {
    global row_extents
    if {![info exists row_extents($arguments)]} {
        set row_extents($arguments) [dict get [mos_row 0 0 {*}$arguments -dry 1] bbox]
    }
    return $row_extents($arguments)
}

# Measure a band, its rows side by side
proc measure {band} {
    global row_gap
    set placed {}
    set bx1 {}
    foreach item $band {
        lassign [row_extent [dict get $item args]] rx1 ry1 rx2 ry2
        if {$bx1 eq {}} {
            lassign [list $rx1 $ry1 $rx2 $ry2] bx1 by1 bx2 by2
            set dx 0
        } else {
            set dx [expr {$bx2 + $row_gap - $rx1}]
            set bx2 [expr {$rx2 + $dx}]
            set by1 [expr {min($by1, $ry1)}]
            set by2 [expr {max($by2, $ry2)}]
        }
        lappend placed [dict set item dx $dx]
    }
    return [list $placed [list $bx1 $by1 $bx2 $by2]]
}

# Width of a band or of the widest of several
proc band_width {band} {
    lassign [lindex [measure $band] 1] bx1 by1 bx2 by2
    return [expr {$bx2 - $bx1}]
}

proc widest {bands} {
    set width 0
    foreach band $bands {
        set width [expr {max($width, [band_width $band])}]
    }
    return $width
}

# Stack bands from the bottom up inside shared tap rings, starting on the
# ring strip whose top is at y. Gives the top of the last strip, the drawn
# rows and the ring strips.
proc stack_bands {bands y inner type {dry 0}} {
    global clear tap
    set drawn {}
    set strips {}
    foreach band $bands {
        lassign [measure $band] placed box
        lassign $box bx1 by1 bx2 by2
        set shift [expr {-($bx1 + $bx2) / 2.0}]
        set y0 [expr {$y + $clear - $by1}]
        set top [expr {$y + $by2 - $by1 + 2 * $clear}]
        lappend strips [list [expr {$y - $tap}] $y]
        if {!$dry} {
            guard_ring -$inner $y $inner $top -type $type -well [expr {$type eq "n"}]
            foreach item $placed {
                set x [expr {$shift + [dict get $item dx]}]
                lappend drawn [list $item [mos_row $x $y0 {*}[dict get $item args]] $inner]
            }
        }
        set y [expr {$top + $tap}]
    }
    lappend strips [list [expr {$y - $tap}] $y]
    return [list $y $drawn $strips]
}

# Half width of the device block, the PMOS and deep n-well rings lining up
# at the outer n-well edge
proc block_half {pmos nmos} {
    global clear tap
    set pmos_need [expr {[widest $pmos] + 2 * ($clear + $tap + 0.18)}]
    set nmos_need [expr {[widest $nmos] + 2 * ($clear + $tap + 0.3 + 1.43)}]
    return [expr {ceil(max($pmos_need, $nmos_need) * 100) / 200.0}]
}

# Cell width and height of a floorplan as drawn below, with the ring
# strips and inner half widths of both sides
proc cell_size {pmos nmos} {
    global clear tap channels trunk_pitch
    set half [block_half $pmos $nmos]
    set hole_x [expr {$half - 1.43}]
    set nmos_inner [expr {$hole_x - $clear - $tap}]
    lassign [stack_bands $nmos [expr {1.43 + $clear + $tap}] $nmos_inner p 1] nmos_top drawn nmos_strips
    set pmos_y [expr {$nmos_top + $clear + 1.43 - 0.18}]
    set pmos_inner [expr {$half - 0.59}]
    lassign [stack_bands $pmos $pmos_y $pmos_inner n 1] pmos_top drawn pmos_strips
    set tracks [expr {[llength [dict get $channels left]] + [llength [dict get $channels right]]}]
    set width [expr {2 * $half + 0.5 + $tracks * $trunk_pitch - $trunk_pitch + 2.0}]
    set height [expr {$pmos_top + 0.18 + 0.5 + 0.6 + 1.1}]
    return [dict create width $width height $height pmos_strips $pmos_strips pmos_inner $pmos_inner \
        nmos_strips $nmos_strips nmos_inner $nmos_inner]
}

# Mirror row index of rows, with its share of MB, MR and MS and MR split
# about MB and MS. Odd rows are drawn mirrored, so that each pair of rows
# puts MB and MS on both sides of the middle. An odd MB or MS finger keeps
# to its own end, so that the mirrored row puts its twin at the other, and
# an odd MR finger takes an end left free. MG takes an island at the right
# end of the first row.
proc mirror_pattern {index rows} {
    global size
    set count [lindex [spread $size(mr,nf) $rows] $index]
    set references [lindex [spread $size(mb,nf) $rows] $index]
    set outputs [lindex [spread $size(ms,nf) $rows] $index]
    set pairs [expr {$count / 2}]
    set outer_pairs [expr {$pairs / 2}]
    set shares [list [expr {2 * $outer_pairs}] [expr {2 * ($pairs - 2 * $outer_pairs)}] [expr {2 * $outer_pairs}]]
    set odd_part [expr {$references % 2 == 0 ? 0 : ($outputs % 2 == 0 ? 2 : 1)}]
    lset shares $odd_part [expr {[lindex $shares $odd_part] + $count % 2}]
    set pattern [shared_source VSS [list \
        [list [lindex $shares 0] D [gate mr IBIAS] left] \
        [list $references IBIAS [gate mb IBIAS] left] \
        [list [lindex $shares 1] D [gate mr IBIAS]] \
        [list $outputs VCASP [gate ms IBIAS] right] \
        [list [lindex $shares 2] D [gate mr IBIAS] right]]]
    if {$index % 2} {
        set pattern [lreverse $pattern]
    }
    if {$index == 0} {
        set pattern [join_blocks [list $pattern [finger_block $size(mg,nf) D VREFP [gate mg VCASN]]]]
    }
    return $pattern
}

# Floorplan with the MP1 fingers spread over input_rows rows, the MC1
# fingers spread over cascode_rows rows, in the middle of each or at
# alternate ends, and the sink mirror folded over mirror_rows rows. Every
# input and cascode row keeps its mirror ratio, so that rows of unequal
# length leave the centroids in place. Bands run from the bottom up.
proc floorplan {input_rows cascode_rows place mirror_rows} {
    global size

    # Mirror bands, one row each
    set nmos {}
    for {set index 0} {$index < $mirror_rows} {incr index} {
        set over {VSS IBIAS D VCASP}
        if {$index == 0} {
            set over {VSS IBIAS D VREFP VCASP}
        }
        lappend nmos [list [row [list -type n -w [finger_width mb] -l $size(mb,l) \
            -pattern [mirror_pattern $index $mirror_rows] -over $over] {VSS left}]]
    }

    # Band of M4, M3 and the MNA stack. It routes outward from M3, so that
    # the M4 XN bus runs on the M3 XN track and the M3 buses pass over the
    # MNA stack, whose own buses hang below it.
    lappend nmos [list \
        [row [list -type n -w [finger_width m4] -l $size(m4,l) \
            -pattern [finger_block $size(m4,nf) VSS XN [gate m4 GN]] -over {XN VSS}] {VSS left}] \
        [row [list -type n -w [finger_width m3] -l $size(m3,l) \
            -pattern [finger_block $size(m3,nf) XN OUT [gate m3 VCASN]] -over {XN OUT} -partial {OUT}] {}] \
        [row [list -type n -w $size(mna,w) -l $size(mna,l) \
            -pattern [stack_block $size(mna,stack) VCASN VSS [gate mna VCASN]] \
            -gateside {VCASN top} -dummyside bottom -below {VCASN VSS}] {VSS right}]]

    # Input rows, alternating so that the MP1 fingers of neighbouring rows
    # do not line up, with MPD at one end of the middle row. Rows of an odd
    # MP1 count come in mirrored pairs, which puts their lone fingers at
    # opposite ends and keeps the centroids together. The drains are
    # contacted over part of each finger, as in the cascode rows and M3,
    # since their coupling to the gates beside them loads XP and OUT. M1 and
    # MP1 drains are contacted alike.
    set ratio [expr {$size(m1,nf) / $size(mp1,nf)}]
    set input {}
    set lone_rows 0
    foreach count [spread $size(mp1,nf) $input_rows] {
        set index [llength $input]
        set lone [expr {$count % 2}]
        set pattern [input_pattern [input_segments $count $ratio [expr {$index % 2}]] $lone]
        if {$lone && [incr lone_rows] % 2 == 0} {
            set pattern [lreverse $pattern]
        }
        if {$index == $input_rows / 2 && $size(mpd,nf)} {
            set diodes [finger_block $size(mpd,nf) VDD VREFP [gate mpd VREFP]]
            if {[lindex $pattern 0] eq "XR"} {
                set pattern [join_blocks [list $pattern $diodes]]
            } else {
                set pattern [join_blocks [list [lreverse $diodes] $pattern]]
            }
        }
        lappend input [list [row [list -type p -w [finger_width m1] -l $size(m1,l) -pattern $pattern \
            -gateside {GP bottom VREFP top} -over {VDD XP XR} -partial {XP XR} -diode {VREFP}] {VDD left VDD right}]]
    }

    # Cascode rows, each at the mirror ratio
    set ratio [expr {$size(m2,nf) / $size(mc1,nf)}]
    set cascode {}
    foreach references [spread $size(mc1,nf) $cascode_rows] {
        set row_place [expr {$place eq "middle" ? $place : ([llength $cascode] % 2 ? "right" : "left")}]
        lappend cascode [list [row [list -type p -w [finger_width m2] -l $size(m2,l) \
            -pattern [cascode_pattern $references $ratio $row_place] -over {XP XR D OUT} -partial {XP XR D OUT}] {}]]
    }

    # Bias stacks right of the last cascode row where they fit, else split
    # over the last two, else on their own. The cascode OUT bus keeps the top
    # track to pass above theirs.
    set mpa [stack_block $size(mpa,stack) VCASP VDD [gate mpa VCASP]]
    set mpb [stack_block $size(mpb,stack) VDD VCASN [gate mpb VCASP]]
    set stacks [row [list -type p -w $size(mpa,w) -l $size(mpa,l) -pattern [join_blocks [list $mpa $mpb]] \
        -above {VCASP VDD VCASN}] {VDD right}]
    set budget [expr {max([widest [concat $input $cascode]], [widest $nmos] - 3.1)}]
    set last [expr {[llength $cascode] - 1}]
    set shared [concat [lindex $cascode $last] [list $stacks]]
    set lower [concat [lindex $cascode end-1] [list [row [list -type p -w $size(mpa,w) -l $size(mpa,l) \
        -pattern $mpa -above {VCASP VDD}] {VDD right}]]]
    set upper [concat [lindex $cascode end] [list [row [list -type p -w $size(mpb,w) -l $size(mpb,l) \
        -pattern $mpb -above {VDD VCASN}] {VDD right}]]]
    if {[band_width $shared] <= $budget} {
        lset cascode $last $shared
    } elseif {$last > 0 && [widest [list $lower $upper]] <= $budget} {
        lset cascode end-1 $lower
        lset cascode end $upper
    } else {
        lappend cascode [list $stacks]
    }
    return [dict create pmos [concat $cascode $input] nmos $nmos input [llength $input]]
}

# Side of a net's trunk
proc trunk_side {net} {
    global trunks
    return [expr {[lindex [dict get $trunks $net] 0] < 0 ? "left" : "right"}]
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

# Place a bank of units over the well between y1 and y2, or up to limit
# where it needs more room, centred on the ring strip nearest the middle of
# the span. Gives the bank's corners, its columns and the strips under it.
proc place_bank {units inner y1 y2 limit strips} {
    global size
    set w $size(decap,w)
    set l $size(decap,l)
    set columns [expr {max(1, min($units, int((2 * $inner - 0.6 + 1.0) / ($w + 1.0))))}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set bank_w [expr {$columns * $w + ($columns - 1) * 1.0}]
    set bank_h [expr {$rows * $l + ($rows - 1) * 1.0}]
    if {$bank_h > $y2 - $y1 - 0.6} {
        set y2 $limit
    }
    if {$bank_h > $y2 - $y1 - 0.6} {
        error "$units decoupling units of $w x $l um do not fit over the block"
    }

    # Centre on a strip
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
        error "a bank of $units units covers no ring strip"
    }
    return [dict create box [list $cx1 $cy1 $cx2 $cy2] columns $columns inside $inside]
}

# Split the strips of a span between banks from the bottom up, each bank
# taking the fewest strips that hold it. Gives the first and last strip of
# each bank.
proc split_banks {banks inner strips} {
    set spans {}
    set first 0
    set last [expr {[llength $strips] - 1}]
    foreach {net units} $banks {
        set end $first
        while {1} {
            incr end
            if {$end > $last} {
                error "the $net bank does not fit over its rows"
            }
            set y1 [lindex $strips $first 1]
            set y2 [lindex $strips $end 0]
            if {![catch {place_bank $units $inner $y1 $y2 $y2 [lrange $strips $first $end]}]} {
                break
            }
        }
        lappend spans $net [list $first $end]
        set first $end
    }

    # Give the strips left over to the last bank
    lset spans end 1 $last
    return $spans
}

# Draw a decoupling bank as placed, its plate dropped onto the tap ring
# sides and its top plate carried to its trunk along a ring strip
proc draw_bank {net units inner y1 y2 limit strips} {
    global size tap trunks
    set w $size(decap,w)
    set l $size(decap,l)
    set placed [place_bank $units $inner $y1 $y2 $limit $strips]
    lassign [dict get $placed box] cx1 cy1 cx2 cy2
    set columns [dict get $placed columns]
    set inside [dict get $placed inside]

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
    if {$tx2 < $cx1} {
        paint_rect metal4 [expr {$tx1 - 0.1}] [expr {$yc - 0.3}] [expr {$cx1 + 1.0}] [expr {$yc + 0.3}]
    } else {
        paint_rect metal4 [expr {$cx2 - 1.0}] [expr {$yc - 0.3}] [expr {$tx2 + 0.1}] [expr {$yc + 0.3}]
    }
    return [list [expr {$yc - 0.3}] [expr {$yc + 0.3}] [expr {$cy2 + 0.14}]]
}

# Count with its noun, in the plural where needed
proc counted {count noun} {
    return [expr {$count == 1 ? "$count $noun" : "$count ${noun}s"}]
}

# Centroid of a list of points
proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set count [llength $points]
    return [list [expr {$sx / $count}] [expr {$sy / $count}]]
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
    foreach {main reference} {m1 mp1 m2 mc1} {
        if {$size($main,nf) % $size($reference,nf)} {
            error "$main has no whole number of fingers for each finger of $reference"
        }
    }
    if {$size(mp1,nf) % 2} {
        error "MP1 needs an even finger count, since rows with a lone MP1 finger go in mirrored pairs"
    }

    # Check the devices that sit in another device's row
    foreach {guest host} {mpd m1 mg mb} {
        if {abs([finger_width $guest] - [finger_width $host]) > 1e-6} {
            error "[string toupper $guest] sits in the [string toupper $host] row,\
                so its fingers must be [finger_width $host] um wide"
        }
    }
    if {$size(mpb,w) != $size(mpa,w)} {
        error "MPB shares the MPA row, so it must be $size(mpa,w) um wide"
    }

    # Pick the floorplan with the smallest enclosing square, then the smallest area
    set pmos_banks [list VCASP $size(decap,units) VREFP $size(refcap,units)]
    set best {}
    for {set mirror_rows 1} {$mirror_rows <= min($size(mb,nf), $size(ms,nf))} {incr mirror_rows} {
        for {set input_rows 1} {$input_rows <= $size(mp1,nf)} {incr input_rows} {
            for {set cascode_rows 1} {$cascode_rows <= $size(mc1,nf)} {incr cascode_rows} {
                # MC1 can go to the row ends only in pairs of like rows, which keeps its centroid
                set places middle
                if {$cascode_rows % 2 == 0 && $size(mc1,nf) % $cascode_rows == 0} {
                    lappend places ends
                }
                foreach place $places {
                    set plan [floorplan $input_rows $cascode_rows $place $mirror_rows]
                    set fit [cell_size [dict get $plan pmos] [dict get $plan nmos]]
                    set strips [dict get $fit pmos_strips]
                    set input_strips [lrange $strips end-[dict get $plan input] end]
                    if {[catch {split_banks $pmos_banks [dict get $fit pmos_inner] $input_strips}]} {
                        continue
                    }
                    set nmos_strips [dict get $fit nmos_strips]
                    if {[catch {place_bank $size(decap,units) [dict get $fit nmos_inner] [lindex $nmos_strips 0 1] \
                            [lindex $nmos_strips end 0] [lindex $strips end 0] $nmos_strips}]} {
                        continue
                    }
                    set width [dict get $fit width]
                    set height [dict get $fit height]
                    set side [expr {max($width, $height)}]
                    set area [expr {$width * $height}]
                    if {$best eq {} || $side < $best_side - 0.01 || ($side < $best_side + 0.01 && $area < $best_area)} {
                        lassign [list $side $area] best_side best_area
                        set best [list $plan $input_rows $cascode_rows $place $mirror_rows]
                    }
                }
            }
        }
    }
    if {$best eq {}} {
        error "no floorplan holds the decoupling banks over its rows"
    }
    lassign $best plan input_rows cascode_rows place mirror_rows
    set pmos_bands [dict get $plan pmos]
    set nmos_bands [dict get $plan nmos]
    set counts [lsort -unique -integer -decreasing [spread $size(mp1,nf) $input_rows]]
    set where [expr {$place eq "middle" ? "in the middle" : "at the ends"}]
    puts "lna_ota: [counted $input_rows "input row"] of [join $counts " or "] MP1 fingers,\
        [counted $cascode_rows "cascode row"] with MC1 $where, [counted $mirror_rows "mirror row"],\
        [counted [llength $pmos_bands] "PMOS band"] and [counted [llength $nmos_bands] "NMOS band"]"

    # NMOS bands in the deep n-well
    set half [block_half $pmos_bands $nmos_bands]
    puts "lna_ota: drawing the NMOS devices"
    set hole_x [expr {$half - 1.43}]
    set nmos_inner [expr {$hole_x - $clear - $tap}]
    lassign [stack_bands $nmos_bands [expr {1.43 + $clear + $tap}] $nmos_inner p] nmos_top nmos_rows nmos_strips
    set hole_top [expr {$nmos_top + $clear}]
    set well [deep_nwell -$hole_x 1.43 $hole_x $hole_top -tapedge 0.18]

    # PMOS bands above, their lowest ring sharing the deep n-well tap
    puts "lna_ota: drawing the PMOS devices"
    set pmos_inner [expr {$half - 0.59}]
    lassign [stack_bands $pmos_bands [lindex [dict get $well tap] 3] $pmos_inner n] pmos_top pmos_rows pmos_strips
    set block_top [expr {$pmos_top + 0.18}]

    # Count the fingers of each device
    set found {}
    foreach entry [concat $nmos_rows $pmos_rows] {
        set drawn [lindex $entry 1]
        lassign [dict get $drawn diff] dx1 dy1 dx2 dy2
        foreach finger [dict get $drawn fingers] {
            lassign $finger gate left right x length
            dict lappend found [concat $gate [lsort [list $left $right]]] [list $x [expr {($dy1 + $dy2) / 2.0}] $length]
        }
    }
    set fingers {}
    dict for {device nets} $devices {
        set key [concat [lindex $nets 0] [lsort [lrange $nets 1 2]]]
        set points [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
        if {[llength $points] != $size($device,nf)} {
            error "[string toupper $device] has [llength $points] fingers drawn instead of $size($device,nf)"
        }
        foreach point $points {
            if {abs([lindex $point 2] - $size($device,l)) > 1e-6} {
                error "[string toupper $device] has a finger of length [lindex $point 2] instead of $size($device,l)"
            }
        }
        dict set fingers $device $points
    }

    # Compare the centroids of the mirrored pairs
    foreach {main reference} {m1 mp1 m2 mc1} {
        lassign [centroid [dict get $fingers $main]] mx my
        lassign [centroid [dict get $fingers $reference]] rx ry
        puts [format "lna_ota: %s centroid %.3f, %.3f and %s centroid %.3f, %.3f um" \
            [string toupper $main] [expr {round($mx * 1000) / 1000.0}] [expr {round($my * 1000) / 1000.0}] \
            [string toupper $reference] [expr {round($rx * 1000) / 1000.0}] [expr {round($ry * 1000) / 1000.0}]]
        if {abs($mx - $rx) > 0.005 || abs($my - $ry) > 0.005} {
            error "[string toupper $main] and [string toupper $reference] do not share a centroid"
        }
    }

    # Report the sink mirror centroids. They meet only where the mirror rows
    # hold equal shares of each device, so they are not checked.
    set reports {}
    foreach device {mr mb ms} {
        lassign [centroid [dict get $fingers $device]] x y
        lappend reports [format "%s centroid %.3f, %.3f" [string toupper $device] \
            [expr {round($x * 1000) / 1000.0}] [expr {round($y * 1000) / 1000.0}]]
    }
    puts "lna_ota: [join [lrange $reports 0 end-1] ", "] and [lindex $reports end] um"

    # Trunks in the side channels
    set trunks {}
    set x [expr {-$half - 0.25}]
    foreach track [dict get $channels left] {
        foreach net $track {
            dict set trunks $net [list [expr {$x - $trunk_width}] $x]
        }
        set x [expr {$x - $trunk_pitch}]
    }
    set left_edge [expr {$x + $trunk_pitch - $trunk_width}]
    set x [expr {$half + 0.25}]
    foreach track [dict get $channels right] {
        foreach net $track {
            dict set trunks $net [list $x [expr {$x + $trunk_width}]]
        }
        set x [expr {$x + $trunk_pitch}]
    }
    set right_edge [expr {$x - $trunk_pitch + $trunk_width}]

    # Route the rows to the trunks and to their tap rings
    set arrivals {}
    puts "lna_ota: routing"
    foreach entry [concat $nmos_rows $pmos_rows] {
        lassign $entry item drawn ring_x
        dict for {net rect} [dict get $drawn bus] {
            lassign $rect bx1 by1 bx2 by2
            set routed 0
            if {[dict exists $trunks $net]} {
                arrive $net [expr {[trunk_side $net] eq "left" ? $bx1 : $bx2}] $by1 $by2
                set routed 1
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
                set routed 1
            }
            if {!$routed} {
                error "the $net bus of a row has no trunk or ring to go to"
            }
        }
        dict for {net straps} [dict get $drawn gate] {
            foreach strap $straps {
                lassign $strap sx1 sy1 sx2 sy2
                set cy [expr {($sy1 + $sy2) / 2.0}]
                if {[trunk_side $net] eq "left"} {
                    paint_rect via1 [expr {$sx1 + 0.03}] [expr {$cy - 0.13}] [expr {$sx1 + 0.29}] [expr {$cy + 0.13}]
                    arrive $net [expr {$sx1 + 0.32}] [expr {$cy - 0.13}] [expr {$cy + 0.13}]
                } else {
                    paint_rect via1 [expr {$sx2 - 0.29}] [expr {$cy - 0.13}] [expr {$sx2 - 0.03}] [expr {$cy + 0.13}]
                    arrive $net [expr {$sx2 - 0.32}] [expr {$cy - 0.13}] [expr {$cy + 0.13}]
                }
            }
        }
    }

    # Outer substrate ring
    set outer_w 0.6
    set outer_x1 [expr {$left_edge - 0.4 - $outer_w}]
    set outer_x2 [expr {$right_edge + 0.4 + $outer_w}]
    set outer_y1 -0.5
    set outer_y2 [expr {$block_top + 0.5}]
    guard_ring [expr {$outer_x1 + $outer_w}] $outer_y1 [expr {$outer_x2 - $outer_w}] $outer_y2 -type p -width $outer_w

    # Tie the deep n-well p-rings to the outer ring on the left, away from
    # the decoupling stacks on the right trunks
    foreach strip [lrange $nmos_strips 1 end-1] {
        lassign $strip y1 y2
        paint_rect metal2 $outer_x1 $y1 [expr {-$nmos_inner}] $y2
        paint_rect via1 [expr {$outer_x1 + 0.17}] [expr {$y1 + 0.075}] [expr {$outer_x1 + 0.43}] [expr {$y2 - 0.075}]
        paint_rect via1 [expr {-$nmos_inner - $tap + 0.075}] [expr {$y1 + 0.075}] [expr {-$nmos_inner - 0.075}] [expr {$y2 - 0.075}]
    }

    # Decoupling banks, the VCASP and VREFP ones over the input rows and
    # clear of the cascode rows, whose OUT buses they would load
    puts "lna_ota: drawing the decoupling capacitors"
    set input_strips [lrange $pmos_strips end-$input_rows end]
    set stack_spans {}
    lassign [draw_bank VCASN $size(decap,units) $nmos_inner [lindex $nmos_strips 0 1] [lindex $nmos_strips end 0] \
        [lindex $pmos_strips end 0] $nmos_strips] low high
    dict set stack_spans VCASN [list $low $high]
    dict for {net span} [split_banks $pmos_banks $pmos_inner $input_strips] {
        set strips [lrange $input_strips {*}$span]
        set y1 [lindex $strips 0 1]
        set y2 [lindex $strips end 0]
        lassign [draw_bank $net [dict get $pmos_banks $net] $pmos_inner $y1 $y2 $y2 $strips] low high
        dict set stack_spans $net [list $low $high]
    }

    # Draw the trunks with a via at every arrival
    set labels {}
    set extents {}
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
        foreach {other range} $extents {
            lassign $range otx1 olow ohigh
            if {$otx1 == $tx1 && $low - 0.1 < $ohigh + 0.24 && $olow - 0.1 < $high + 0.24} {
                error "the $net and $other trunks overlap on one track"
            }
        }
        lappend extents $net [list $tx1 $low $high]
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
    set width [expr {($bx2 - $bx1) * $unit}]
    set height [expr {($by2 - $by1) * $unit}]
    puts [format "lna_ota: cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    gds write [file join $output lna_ota.gds]
    save [file join $output lna_ota]
    puts "lna_ota: wrote [file join build layout lna_ota.gds] and lna_ota.mag"
} problem]} {
    puts "lna_ota: error: $problem"
    exit 1
}
quit -noprompt
