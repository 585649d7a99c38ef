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
set track_width 0.4
set track_pitch 0.7
set well_gap 2.0

# Every connection of a net, as {x_left y1 y2}, gathered for the trunks
set connections [dict create]

proc connect {net x y1 y2} {
    global connections
    dict lappend connections $net [list $x $y1 $y2]
}

# Grow a box to hold another
proc merge_box {box other} {
    if {$box eq {}} {
        return $other
    }
    lassign $box ax1 ay1 ax2 ay2
    lassign $other bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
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
# net and a metal1 drop from each gate strap to its line
proc draw_row {row x y} {
    global line_height line_pitch
    lassign [pattern_nets [dict get $row pattern]] strips gates
    set drawn [mos_row $x $y {*}[row_args $row]]
    lassign [dict get $drawn bus [lindex $strips 0]] left - right
    dict for {net bus} [dict get $drawn bus] {
        lassign $bus bx1 by1 bx2 by2
        connect $net $bx1 $by1 $by2
    }
    set index 0
    foreach net $gates {
        set top [expr {$y - 0.755 - $line_pitch * $index}]
        set bottom [expr {$top - $line_height}]
        paint_rect metal2 $left $bottom $right $top
        connect $net $left $bottom $top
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

# Width that a band of rows needs inside its rings
proc band_width {rows} {
    global clear
    set width 0
    foreach row $rows {
        lassign [row_extent $row] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1 + 2 * $clear)}]
    }
    return $width
}

# Stack rows from the strip whose top is at y, each in its own tap ring
# sharing strips with its neighbours, and tie the rings to their net with a
# metal2 stub on the lowest strip. Gives the top of the last strip.
proc stack_rows {rows x1 x2 y type net {dry 0}} {
    global clear tap
    set first $y
    foreach row $rows {
        lassign [row_extent $row] rx1 ry1 rx2 ry2
        if {$rx2 - $rx1 + 2 * $clear > $x2 - $x1 + 1e-6} {
            error "a row of [format %.2f [expr {$rx2 - $rx1}]] um does not fit [format %.2f [expr {$x2 - $x1}]] um"
        }
        set row_y [expr {$y + $clear - $ry1}]
        set top [expr {$row_y + $ry2 + $clear}]
        if {!$dry} {
            guard_ring $x1 $y $x2 $top -type $type -well [expr {$type eq "n"}] -net $net
            draw_row $row [expr {$x1 + $clear - $rx1}] $row_y
        }
        set y [expr {$top + $tap}]
    }
    if {!$dry} {
        ring_stub $net [expr {$x1 - $tap}] [expr {$first - $tap}]
    }
    return $y
}

# Via1 on the lower left corner of a ring and a metal2 stub to its trunk
proc ring_stub {net x y} {
    global tap
    set xc [expr {$x + $tap / 2.0}]
    set yc [expr {$y + $tap / 2.0}]
    paint_rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    paint_rect metal2 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    connect $net [expr {$xc + 0.16}] [expr {$yc - 0.16}] [expr {$yc + 0.16}]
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

# Draw a centroid pair with the lower left corner of its n-well at x, y and
# connect its ports
proc place_pair {arguments x y} {
    global shift
    set shift [list $x $y]
    set pair [centroid_pair {*}$arguments]
    set shift {0 0}
    dict for {net port} [dict get $pair ports] {
        lassign $port layer px py
        if {$layer eq "metal2"} {
            paint_rect metal2 [expr {$x + $px - 0.2}] [expr {$y + $py - 0.15}] [expr {$x + $px}] [expr {$y + $py + 0.15}]
            connect $net [expr {$x + $px}] [expr {$y + $py - 0.15}] [expr {$y + $py + 0.15}]
        }
    }
    lassign [dict get $pair ring] rx1 ry1
    ring_stub [dict get [dict merge {B B} [dict get $arguments -nets]] B] [expr {$x + $rx1}] [expr {$y + $ry1}]
    return $pair
}

# Row of MIM capacitor groups, each group's units side by side with their
# bottom plates joined on metal3 and top plates on metal4. Bottom nets leave
# on metal2 lines below the row and top nets on lines above it, one line each.
proc draw_capacitors {groups x y unit_w unit_l} {
    global line_pitch
    set pitch [expr {$unit_w + 0.28 + 1.0}]
    set count [llength $groups]
    set row_y $y
    set above [expr {$row_y + $unit_l + 0.28 + 2.0}]
    set cx $x
    set index 0
    foreach group $groups {
        lassign $group top bottom units
        set first $cx
        set last {}
        for {set unit 0} {$unit < $units} {incr unit} {
            set last [mim_unit $cx $row_y -w $unit_w -l $unit_l]
            set cx [expr {$cx + $pitch}]
        }

        # Groups stand 1.4 um apart, so that no bottom plate comes within the 1.34 um of capm.11 of another's cap
        set cx [expr {$cx + 0.4}]
        lassign [dict get $last bottom] - - bx2 by2
        lassign [dict get $last top] tx1 ty1 tx2 ty2
        paint_rect metal3 $first $row_y $bx2 $by2
        set middle [expr {$row_y + 0.14 + $unit_l / 2.0}]
        paint_rect metal4 [expr {$first + 0.3}] [expr {$middle - 0.5}] [expr {$tx2 - 0.1}] [expr {$middle + 0.5}]

        # Bottom plate down to its line
        set line_top [expr {$row_y - 0.6 - $line_pitch * $index}]
        set line_bottom [expr {$line_top - 0.32}]
        set tab [expr {$first + 1.5 + 0.5 * ($index % 2)}]
        paint_rect metal3 [expr {$tab - 0.25}] [expr {$line_bottom - 0.1}] [expr {$tab + 0.25}] [expr {$row_y + 0.1}]
        paint_rect via2 [expr {$tab - 0.14}] [expr {$line_bottom + 0.02}] [expr {$tab + 0.14}] [expr {$line_top - 0.02}]
        paint_rect metal2 [expr {$x - 0.5}] $line_bottom [expr {$tab + 0.25}] $line_top
        connect $bottom [expr {$x - 0.5}] $line_bottom $line_top

        # Top plate up to its line
        set line_bottom [expr {$above + 0.7 * $index}]
        set line_top [expr {$line_bottom + 0.5}]
        set riser [expr {$first + 2.5}]
        paint_rect metal4 [expr {$riser - 0.3}] [expr {$middle}] [expr {$riser + 0.3}] $line_top
        via_stack [expr {$riser - 0.25}] $line_bottom [expr {$riser + 0.25}] $line_top metal2 metal4
        paint_rect metal2 [expr {$x - 0.5}] [expr {$line_bottom + 0.09}] [expr {$riser}] [expr {$line_top - 0.09}]
        connect $top [expr {$x - 0.5}] [expr {$line_bottom + 0.09}] [expr {$line_top - 0.09}]
        incr index
    }
    return [list $x [expr {$row_y - 0.6 - $line_pitch * $count}] $cx [expr {$above + 0.7 * $count}]]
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

    # Width of the deep n-well hole from the widest band or pair
    set hole [expr {[band_width $nmos] + 2 * (0.3 + $tap)}]
    foreach rows [list $pmos $high_side $short $pseudo] {
        set hole [expr {max($hole, [band_width $rows] + 2 * $tap - 2 * 1.25)}]
    }
    foreach pair $pairs {
        lassign [dict get [centroid_pair {*}$pair -dry 1] bbox] - - pair_x2
        set hole [expr {max($hole, $pair_x2 - 2 * 1.43)}]
    }
    set hole [expr {ceil($hole * 10) / 10.0}]
    puts [format "lna_autozero: deep n-well hole %.2f um wide" $hole]

    # NMOS bands and the deep n-well around them
    puts "lna_autozero: drawing the NMOS rows"
    set nmos_x1 [expr {0.3 + $tap}]
    set nmos_x2 [expr {$hole - 0.3 - $tap}]
    set nmos_top [stack_rows $nmos $nmos_x1 $nmos_x2 [expr {0.3 + $tap}] p VSS]
    set hole_top [expr {$nmos_top + 0.3}]
    set well [deep_nwell 0 0 $hole $hole_top -tapedge 0.18 -net VDD]
    lassign [dict get $well tap] wx1 wy1
    ring_stub VDD $wx1 $wy1

    # PMOS bands on VDD above, their lowest strip shared with the deep n-well tap
    puts "lna_autozero: drawing the PMOS rows"
    set pmos_x1 -0.84
    set pmos_x2 [expr {$hole + 0.84}]
    set pmos_top [stack_rows $pmos $pmos_x1 $pmos_x2 [expr {$hole_top + 1.25}] n VDD]

    # Each pair's n-well overlaps the one below, its tap ring 0.33 um above the last
    set y [expr {$pmos_top + 0.33 - 0.18}]
    foreach pair $pairs {
        puts "lna_autozero: drawing the pair on [dict get [dict get $pair -nets] S]"
        set drawn [place_pair $pair -1.43 $y]
        lassign [dict get $drawn bbox] - - - pair_y2
        set well_top [expr {$y + $pair_y2}]
        set y [expr {$well_top - 0.18 + 0.33 - 0.18}]
    }

    # PMOS on VDDH, VREFP and the pseudo-resistor's well, each in its own n-well
    puts "lna_autozero: drawing the high-side, short and pseudo-resistor rows"
    foreach rows [list $high_side $short $pseudo] net {VDDH VREFP PSEUDO} {
        set start [expr {$well_top + $well_gap + 0.18 + $tap}]
        set top [stack_rows $rows $pmos_x1 $pmos_x2 $start n $net]
        set well_top [expr {$top + 0.18}]
    }

    # Filter and integrator capacitors in rows above the wells
    puts "lna_autozero: drawing the capacitors"
    lassign [same_size {loop_unit}] unit_w unit_l
    set groups [list \
        [list FILTER_SAMPLE VSS $size(filter_sample,units)] [list FILTER_STORE VSS $size(filter_store,units)] \
        [list FILTER_TRANSFER VSS $size(filter_second,units)] [list FILTER_OUTPUT VSS $size(filter_output,units)] \
        [list REFERENCE_SAMPLE VSS $size(filter_sample,units)] [list REFERENCE_STORE VSS $size(filter_store,units)] \
        [list REFERENCE_TRANSFER VSS $size(filter_second,units)] [list REFERENCE_OUTPUT VSS $size(filter_output,units)] \
        [list INTEGRATOR VSS $size(fine_integrator,units)] [list LEAD VSS $size(fine_lead,units)] \
        [list FEEDBACK FINE_OUTPUT $size(fine_coupling,units)]]
    set pitch [expr {$unit_w + 1.28}]
    set per_row [expr {int(($hole + 1.0 - 0.4 * 4) / $pitch)}]
    set cap_rows {}
    set current {}
    set used 0
    foreach group $groups {
        set units [lindex $group 2]
        if {$used + $units > $per_row && [llength $current]} {
            lappend cap_rows $current
            set current {}
            set used 0
        }
        lappend current $group
        incr used $units
    }
    lappend cap_rows $current
    set y [expr {$well_top + 3.0}]
    foreach groups $cap_rows {
        set row_y [expr {$y + 0.6 + $line_pitch * [llength $groups] + 0.5}]
        lassign [draw_capacitors $groups 0 $row_y $unit_w $unit_l] - - - top
        set y [expr {$top + 1.0}]
    }
    set cell_top $y

    # Trunks on metal3 west of the rings, one track for each net, shared by
    # nets whose spans do not meet
    puts "lna_autozero: routing the trunks"
    set ports {GP GN OUT SENSE VREF VREFP IBIAS AZH AZN HOLD COARSE CLOCK SETTLED VDDH VDD VSS}
    set spans {}
    dict for {net list} $connections {
        if {[llength $list] < 2 && $net ni $ports} {
            continue
        }
        set low 1e9
        set high -1e9
        foreach item $list {
            lassign $item x y1 y2
            set low [expr {min($low, ($y1 + $y2) / 2.0)}]
            set high [expr {max($high, ($y1 + $y2) / 2.0)}]
        }
        if {$high - $low < 0.4} {
            set high [expr {$low + 0.4}]
        }
        lappend spans [list $net [expr {$low - 0.2}] [expr {$high + 0.2}]]
    }
    set tracks {}
    set placed {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set index 0
        while {$index < [llength $tracks] && [lindex $tracks $index] > $low - 0.4} {
            incr index
        }
        if {$index == [llength $tracks]} {
            lappend tracks $high
        } else {
            lset tracks $index $high
        }
        lappend placed [list $net $index $low $high]
    }
    set channel [expr {-1.43 - 1.0}]
    set trunk_x {}
    foreach item $placed {
        lassign $item net index low high
        set xc [expr {$channel - $track_width / 2.0 - $index * $track_pitch}]
        dict set trunk_x $net $xc
        paint_rect metal3 [expr {$xc - $track_width / 2.0}] $low [expr {$xc + $track_width / 2.0}] $high
        foreach connection [dict get $connections $net] {
            lassign $connection x y1 y2
            set yc [expr {($y1 + $y2) / 2.0}]
            paint_rect metal2 [expr {$xc - $track_width / 2.0}] $y1 $x $y2
            paint_rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
        }
    }
    set west [expr {$channel - [llength $tracks] * $track_pitch - 1.0}]
    puts "lna_autozero: [llength $placed] trunks on [llength $tracks] tracks"

    # Outer substrate ring, tied to the VSS trunk where it crosses the south side
    set inner [list $west -2.5 [expr {$hole + 3.0}] $cell_top]
    lassign $inner ix1 iy1 ix2 iy2
    set ring [guard_ring {*}$inner -type p -width 0.6 -net VSS]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set xc [dict get $trunk_x VSS]
    set yc [expr {$oy1 + 0.3}]
    set low [lindex [lsearch -inline -index 0 $placed VSS] 2]
    paint_rect metal3 [expr {$xc - $track_width / 2.0}] [expr {$yc - 0.2}] [expr {$xc + $track_width / 2.0}] [expr {$low + 0.2}]
    paint_rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    paint_rect metal2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    paint_rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]

    # Label the ports on their trunks in the schematic's order
    puts "lna_autozero: labelling ports"
    set index 0
    foreach net $ports {
        if {![dict exists $trunk_x $net]} {
            error "port $net has no trunk"
        }
        set high [lindex [lsearch -inline -index 0 $placed $net] 3]
        set x [expr {round([dict get $trunk_x $net] / 0.005)}]i
        set y [expr {round(($high - 0.03) / 0.005)}]i
        box values $x $y $x $y
        label $net c metal3
        port make [incr index]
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
