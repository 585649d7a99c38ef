# Channel capacitor cell layout

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]

# Eleven active rows of seven units keep the cell under the core's 100.7 um
# height, so it sits beside the core without growing the channel's height
set array_rows 11
set clear 0.3
set tap 0.41
set outer_tap 0.6

# Metal1 riser with a via1 and a metal2 pad on its top end
proc riser {x y1 y2} {
    paint_rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    paint_rect via1 [expr {$x - 0.13}] [expr {$y2 - 0.29}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
    paint_rect metal2 [expr {$x - 0.2}] [expr {$y2 - 0.32}] [expr {$x + 0.2}] $y2
}

# P-tap strip with its contacts up to metal1
proc tap_strip {x1 y1 x2 y2} {
    set inset [expr {(($y2 - $y1) - 0.17) / 2.0}]
    paint_rect psubdiff $x1 $y1 $x2 $y2
    paint_rect psubdiffcont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    paint_rect locali $x1 $y1 $x2 $y2
    paint_rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# Centre of a strip on either side of a finger
proc strip_x {finger side} {
    lassign $finger gate left right x length
    set offset [expr {$length / 2.0 + 0.14}]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

# Join an island's outer strip, which carries the end dummy, to the strip
# inside the dummy on metal1, where no bus joins them
proc bridge_end {row island side inner_x} {
    lassign [lindex [dict get $row islands] $island] start end
    lassign [dict get $row diff] - y1 - y2
    set outer_x [expr {$side eq "left" ? $start + 0.15 : $end - 0.15}]
    paint_rect metal1 [expr {min($outer_x, $inner_x) - 0.115}] [expr {$y1 + 0.02}] \
        [expr {max($outer_x, $inner_x) + 0.115}] [expr {$y2 - 0.02}]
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
    cellname rename (UNNAMED) lna_capacitors
    puts "lna_capacitors: building from [file join design lna_sizes.tcl]"

    # Check the sizes that the drawing relies on
    if {$size(pole_n,count) != 3 || $size(pole_sink,count) != 2 || $size(pole_source,count) != 2} {
        error "the drawing holds three GN-side resistors, two sinks and two sources, not\
            $size(pole_n,count), $size(pole_sink,count) and $size(pole_source,count)"
    }
    foreach key {pole_n pole_diode} {
        if {$size($key,w) != $size(pole_p,w)} {
            error "[string toupper $key] shares the resistor row, so it must be $size(pole_p,w) um wide"
        }
    }
    if {$size(pole_mirror,w) != $size(pole_source,w) || $size(pole_mirror,l) != $size(pole_source,l)} {
        error "the PMOS mirror and its sources share one row, so they must be the same size"
    }

    # Array, feedback collectors on the west and leaving south to the resistors,
    # the gate lines leaving west toward the core and IN on the east
    puts "lna_capacitors: drawing the array"
    set units [list \
        [list GP IN $size(cip,units)] [list GP FEEDBACK_P $size(cfp,units)] \
        [list GN IN $size(cin,units)] [list GN FEEDBACK_N $size(cfn,units)]]
    set array [mim_array -w $size(unit,w) -l $size(unit,l) -rows $array_rows -groups $units \
        -sides {IN east FEEDBACK_P west FEEDBACK_N west} -south {FEEDBACK_P FEEDBACK_N} -exits {GP west GN west}]
    set extent [dict get $array bbox]
    lassign [dict get $array collectors FEEDBACK_P] p_x1 p_y1 p_x2
    lassign [dict get $array collectors FEEDBACK_N] n_x1 n_y1 n_x2
    set p_x [expr {($p_x1 + $p_x2) / 2.0}]
    set n_x [expr {($n_x1 + $n_x2) / 2.0}]

    # Resistor row under the array, the GP-side resistor on the west under its
    # collector, then the GN-side stack and the diode. The gates join on the
    # south side, so the feedback risers pass the OUT bus on the north side.
    puts "lna_capacitors: drawing the second-pole resistors"
    set gate_p [list RESISTOR_GATE $size(pole_p,l)]
    set gate_n [list RESISTOR_GATE $size(pole_n,l)]
    set pattern [list FEEDBACK_P $gate_p OUT $gate_n - $gate_n - $gate_n FEEDBACK_N \
        | OUT [list RESISTOR_GATE $size(pole_diode,l)] RESISTOR_GATE]
    set resistor_args [list -type n -w $size(pole_p,w) -l $size(pole_p,l) -pattern $pattern \
        -gateside {RESISTOR_GATE bottom} -above {OUT}]
    set dry [mos_row 0 0 {*}$resistor_args -dry 1]
    set first [lindex [dict get $dry fingers] 0]
    set row_x [expr {round(($p_x - [strip_x $first left]) / 0.005) * 0.005}]
    set out_top [expr {$p_y1 - 1.3}]
    set row_y [expr {$out_top - [lindex [dict get $dry bus OUT] 3]}]
    set resistors [mos_row $row_x $row_y {*}$resistor_args]
    set extent [merge_box $extent [dict get $resistors bbox]]
    set fingers [dict get $resistors fingers]
    lassign [dict get $resistors diff] - diff_y1 - diff_y2

    # Carry each feedback strip up to its collector, the GN side jogging west
    # above the OUT bus
    set via_y [expr {$p_y1 - 0.47}]
    set jog_y [expr {$out_top + 0.25}]
    riser $p_x [expr {$diff_y2 - 0.02}] [expr {$via_y + 0.16}]
    paint_rect metal2 $p_x1 [expr {$via_y - 0.2}] $p_x2 $p_y1
    set n_strip [strip_x [lindex $fingers 3] right]
    paint_rect metal1 [expr {$n_strip - 0.16}] [expr {$diff_y2 - 0.02}] [expr {$n_strip + 0.16}] [expr {$jog_y + 0.3}]
    paint_rect metal1 [expr {$n_x - 0.16}] $jog_y [expr {$n_strip + 0.16}] [expr {$jog_y + 0.3}]
    riser $n_x $jog_y [expr {$via_y + 0.16}]
    paint_rect metal2 $n_x1 [expr {$via_y - 0.2}] $n_x2 $n_y1

    # Tie the end dummies of the resistor row to their strips
    bridge_end $resistors 0 left $p_x
    bridge_end $resistors 0 right $n_strip

    # Tie the diode's drain to the gate bar
    lassign [lindex [dict get $resistors gate RESISTOR_GATE] 0] bar_x1 bar_y1 bar_x2 bar_y2
    set drain_x [strip_x [lindex $fingers 4] right]
    paint_rect metal1 $bar_x2 $bar_y1 [expr {$drain_x + 0.115}] $bar_y2
    paint_rect metal1 [expr {$drain_x - 0.115}] $bar_y1 [expr {$drain_x + 0.115}] [expr {$diff_y1 + 0.1}]
    bridge_end $resistors 1 right $drain_x

    # Sinks from IBIAS under the resistor row on the west
    puts "lna_capacitors: drawing the resistor bias"
    set gate_b [list IBIAS $size(pole_sink,l)]
    set sink_args [list -type n -w $size(pole_sink,w) -l $size(pole_sink,l) \
        -pattern [list VSS $gate_b RESISTOR_BIAS $gate_b VSS] -gateside {IBIAS bottom} -over {VSS RESISTOR_BIAS}]
    set dry [mos_row 0 0 {*}$sink_args -dry 1]
    set strip_top [expr {$bar_y1 - 0.2}]
    set strip_bottom [expr {$strip_top - $tap}]
    set sink_y [expr {$strip_bottom - $clear - [lindex [dict get $dry bbox] 3]}]
    set sinks [mos_row $row_x $sink_y {*}$sink_args]
    set extent [merge_box $extent [dict get $sinks bbox]]

    # PMOS mirror and sources in their n-well on VDDH, east of the sinks. The
    # RESISTOR_GATE bus lies on top, under the resistor gate bar.
    set gate_m [list RESISTOR_BIAS $size(pole_mirror,l)]
    set mirror_args [list -type p -w $size(pole_mirror,w) -l $size(pole_mirror,l) \
        -pattern [list RESISTOR_BIAS $gate_m VDDH $gate_m RESISTOR_GATE $gate_m VDDH] \
        -gateside {RESISTOR_BIAS bottom} -above {VDDH RESISTOR_GATE}]
    set dry [mos_row 0 0 {*}$mirror_args -dry 1]
    lassign [dict get $dry bbox] dx1 dy1 dx2 dy2
    set well_reach [expr {$clear + $tap + 0.18}]
    set ring_top [expr {$strip_bottom - $clear - 0.18}]
    set mirror_y [expr {$ring_top - $tap - $clear - $dy2}]
    set mirror_x [expr {[lindex [dict get $sinks diff] 2] + 0.34 + $well_reach - $dx1 + 0.5}]
    set mirror [mos_row $mirror_x $mirror_y {*}$mirror_args]
    lassign [dict get $mirror bbox] mx1 my1 mx2 my2
    set well [guard_ring [expr {$mx1 - $clear}] [expr {$my1 - $clear}] [expr {$mx2 + $clear}] [expr {$my2 + $clear}] \
        -type n -well 1 -net VDDH]
    set extent [merge_box $extent [dict get $well bbox]]
    lassign [dict get $well outer] wx1 wy1 wx2 wy2

    # Tie the mirror's diode drain to its gate bar
    set mirror_fingers [dict get $mirror fingers]
    lassign [dict get $mirror diff] - mirror_diff_y1
    lassign [lindex [dict get $mirror gate RESISTOR_BIAS] 0] mbar_x1 mbar_y1 mbar_x2 mbar_y2
    set mirror_drain [strip_x [lindex $mirror_fingers 0] left]
    paint_rect metal1 [expr {$mirror_drain - 0.115}] $mbar_y1 $mbar_x1 $mbar_y2
    paint_rect metal1 [expr {$mirror_drain - 0.115}] $mbar_y1 [expr {$mirror_drain + 0.115}] [expr {$mirror_diff_y1 + 0.1}]
    bridge_end $mirror 0 left $mirror_drain

    # RESISTOR_GATE from the mirror's bus up to the resistor gate bar
    lassign [dict get $mirror bus RESISTOR_GATE] gx1 gy1 gx2 gy2
    set gate_link [expr {min($gx2, $bar_x2) - 0.5}]
    paint_rect metal2 [expr {$gate_link - 0.2}] $gy1 [expr {$gate_link + 0.2}] $bar_y2
    paint_rect via1 [expr {$gate_link - 0.13}] [expr {$bar_y1 + 0.005}] [expr {$gate_link + 0.13}] [expr {$bar_y2 - 0.005}]
    paint_rect metal1 [expr {$gate_link - 0.16}] $bar_y1 [expr {$gate_link + 0.16}] $bar_y2

    # RESISTOR_BIAS from the sinks' bus down and east to the mirror's gate bar
    lassign [dict get $sinks bus RESISTOR_BIAS] bx1 by1 bx2 by2
    set bias_x [expr {($bx2 + $wx1) / 2.0}]
    set bias_y [expr {($mbar_y1 + $mbar_y2) / 2.0}]
    paint_rect metal2 $bx2 $by1 [expr {$bias_x + 0.2}] $by2
    paint_rect metal2 [expr {$bias_x - 0.2}] [expr {$bias_y - 0.15}] [expr {$bias_x + 0.2}] $by2
    paint_rect metal2 [expr {$bias_x - 0.2}] [expr {$bias_y - 0.15}] [expr {$mirror_drain + 0.2}] [expr {$bias_y + 0.15}]
    paint_rect via1 [expr {$mirror_drain - 0.13}] [expr {$bias_y - 0.13}] [expr {$mirror_drain + 0.13}] [expr {$bias_y + 0.13}]
    paint_rect metal1 [expr {$mirror_drain - 0.16}] [expr {$bias_y - 0.16}] [expr {$mirror_drain + 0.16}] [expr {$bias_y + 0.16}]

    # VDDH bus onto the n-tap ring on both sides
    lassign [dict get $mirror bus VDDH] vx1 vy1 vx2 vy2
    paint_rect metal2 $wx1 $vy1 $wx2 $vy2
    foreach side [list $wx1 [expr {$wx2 - $tap}]] {
        paint_rect via1 [expr {$side + 0.075}] $vy1 [expr {$side + $tap - 0.075}] $vy2
    }

    # Outer substrate ring around everything drawn
    lassign $extent ex1 ey1 ex2 ey2
    set inner [list [expr {$ex1 - 0.4}] [expr {$ey1 - 0.4}] [expr {$ex2 + 2.0}] [expr {$ey2 + 0.4}]]
    lassign $inner ix1 iy1 ix2 iy2
    set ring [guard_ring {*}$inner -type p -width $outer_tap -net VSS]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2

    # Substrate strip under the resistor row, whose diode drain lies beyond
    # the 15 um latch-up reach of the outer ring around the n-well
    tap_strip $ix1 $strip_bottom $ix2 $strip_top

    # Dummy units down their east collector onto the substrate strip, clear of
    # the resistor row, which ends well west of it
    set dummy_x [expr {[lindex [dict get $array pitch] 0] * ([lindex [dict get $array grid] 0] + 1) \
        + [lindex [dict get $array ports VSS] 1]}]
    paint_rect metal2 [expr {$dummy_x - 0.21}] [expr {$strip_bottom + 0.05}] [expr {$dummy_x + 0.21}] \
        [lindex [dict get $array ports VSS] 2]
    paint_rect via1 [expr {$dummy_x - 0.13}] [expr {$strip_bottom + 0.075}] [expr {$dummy_x + 0.13}] [expr {$strip_top - 0.075}]

    # Sinks' sources onto the ring's west side
    lassign [dict get $sinks bus VSS] sx1 sy1 sx2 sy2
    paint_rect metal2 $ox1 $sy1 $sx1 $sy2
    paint_rect via1 [expr {$ox1 + 0.17}] $sy1 [expr {$ox1 + 0.43}] $sy2

    # Pins: GP and GN on metal4 and OUT on metal3 toward the core on the west,
    # IN on metal3 on the east, IBIAS and VDDH on metal2
    puts "lna_capacitors: drawing the pins"
    set pins [dict create]
    foreach net {GP GN} {
        lassign [dict get $array lines $net] lx1 ly1 lx2 ly2
        paint_rect metal4 $ox1 $ly1 $lx1 $ly2
        dict set pins $net [list metal4 [expr {$ox1 + 0.2}] [expr {($ly1 + $ly2) / 2.0}]]
    }
    lassign [dict get $array ports IN] - in_x in_y
    set in_edge [expr {$in_x + 0.25}]
    paint_rect metal2 $in_edge [expr {$in_y - 0.2}] [expr {$ox2 - 0.1}] [expr {$in_y + 0.2}]
    via_stack [expr {$ox2 - 0.8}] [expr {$in_y - 0.3}] [expr {$ox2 - 0.1}] [expr {$in_y + 0.3}] metal2 metal3
    paint_rect metal3 [expr {$ox2 - 0.8}] [expr {$in_y - 0.3}] $ox2 [expr {$in_y + 0.3}]
    dict set pins IN [list metal3 [expr {$ox2 - 0.2}] $in_y]

    lassign [dict get $resistors bus OUT] ux1 uy1 ux2 uy2
    paint_rect metal2 [expr {$ox1 + 0.1}] $uy1 $ux1 $uy2
    via_stack [expr {$ox1 + 0.1}] [expr {$uy1 - 0.05}] [expr {$ox1 + 0.8}] [expr {$uy2 + 0.05}] metal2 metal3
    paint_rect metal3 $ox1 [expr {$uy1 - 0.05}] [expr {$ox1 + 0.8}] [expr {$uy2 + 0.05}]
    dict set pins OUT [list metal3 [expr {$ox1 + 0.2}] [expr {($uy1 + $uy2) / 2.0}]]

    lassign [lindex [dict get $sinks gate IBIAS] 0] ibx1 iby1 ibx2 iby2
    set ibias_y [expr {($iby1 + $iby2) / 2.0}]
    paint_rect via1 [expr {$ibx1 + 0.03}] [expr {$ibias_y - 0.13}] [expr {$ibx1 + 0.29}] [expr {$ibias_y + 0.13}]
    paint_rect metal2 $ox1 [expr {$ibias_y - 0.15}] [expr {$ibx1 + 0.32}] [expr {$ibias_y + 0.15}]
    dict set pins IBIAS [list metal2 [expr {$ox1 + 0.2}] $ibias_y]

    set vddh_y [expr {($vy1 + $vy2) / 2.0}]
    paint_rect metal2 $wx2 $vy1 $ox2 $vy2
    dict set pins VDDH [list metal2 [expr {$ox2 - 0.2}] $vddh_y]
    dict set pins VSS [list metal1 [expr {($ox1 + $ox2) / 2.0}] [expr {$oy1 + 0.1}]]

    # Label the ports in the schematic's order
    puts "lna_capacitors: labelling ports"
    set index 0
    foreach net {GP GN IN OUT IBIAS VDDH VSS} {
        lassign [dict get $pins $net] layer px py
        set x [expr {round($px / 0.005)}]i
        set y [expr {round($py / 0.005)}]i
        box values $x $y $x $y
        label $net c $layer
        port make [incr index]
    }

    # Write the layout
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set unit [cif scale out]
    set width [expr {($bx2 - $bx1) * $unit}]
    set height [expr {($by2 - $by1) * $unit}]
    puts [format "lna_capacitors: cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    gds write [file join $output lna_capacitors.gds]
    save [file join $output lna_capacitors]
    puts "lna_capacitors: wrote [file join build layout lna_capacitors.gds] and lna_capacitors.mag"
} problem]} {
    puts "lna_capacitors: error: $problem"
    exit 1
}
quit -noprompt
