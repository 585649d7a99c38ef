# Layout check test cells

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
foreach file [lsort [glob -directory [file join $root primitives] *.tcl]] {
    source $file
}
set output $::env(CASE_OUTPUT)
set finger_w 3
set finger_l 0.5

# Row of one-finger islands, A or B in the given order, each island {S G D}.
# A "-" leaves the place of one island empty. The last island moves right by
# shift um, which moves the A centroid by half of it when A ends the row.
# Buses and gate lines join the islands.
proc pair_row {y order shift {nets {GA DA GB DB S}}} {
    global finger_w finger_l
    lassign $nets gate_a drain_a gate_b drain_b source
    set arguments [list -type n -w $finger_w -l $finger_l -over [list $source $drain_a $drain_b] \
        -gateside [dict create $gate_a bottom $gate_b top]]
    lassign [dict get [mos_row 0 0 {*}$arguments -pattern [list $source $gate_a $drain_a] -dry 1] bbox] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + 1.0}]

    # Draw the islands
    set islands {}
    set devices {}
    set x 0.0
    foreach device $order index [lsearch -all $order *] {
        if {$device eq "-"} {
            set x [expr {$x + $pitch}]
            continue
        }
        set gate [expr {$device eq "A" ? $gate_a : $gate_b}]
        set drain [expr {$device eq "A" ? $drain_a : $drain_b}]
        set moved [expr {$index == [llength $order] - 1 ? $shift : 0.0}]
        lappend islands [mos_row [expr {$x + $moved}] $y {*}$arguments -pattern [list $source $gate $drain]]
        lappend devices "XM$device$index $drain $gate $source B sky130_fd_pr__nfet_01v8_lvt W=$finger_w L=$finger_l"
        set x [expr {$x + $pitch}]
    }

    # Join the buses and the gate straps of the islands
    set ports {}
    set first [lindex $islands 0]
    set last [lindex $islands end]
    foreach net [list $drain_a $drain_b $source] {
        lassign [dict get $first bus $net] bx1 by1
        lassign [dict get $last bus $net] - - bx2 by2
        paint_rect metal2 $bx1 $by1 $bx2 $by2
        dict set ports $net [list metal2 [expr {$bx1 + 0.05}] [expr {($by1 + $by2) / 2.0}]]
    }
    foreach net [list $gate_a $gate_b] {
        set straps {}
        foreach island $islands {
            if {[dict exists $island gate $net]} {
                lappend straps {*}[dict get $island gate $net]
            }
        }
        lassign [lindex $straps 0] sx1 sy1 sx2 sy2
        foreach strap $straps {
            set sx1 [expr {min($sx1, [lindex $strap 0])}]
            set sx2 [expr {max($sx2, [lindex $strap 2])}]
        }
        paint_rect metal1 $sx1 $sy1 $sx2 $sy2
        dict set ports $net [list metal1 [expr {$sx1 + 0.05}] [expr {($sy1 + $sy2) / 2.0}]]
    }
    set box [dict get $first bbox]
    foreach island $islands {
        set box [merge_box $box [dict get $island bbox]]
    }
    return [dict create bbox $box ports $ports devices $devices islands $islands]
}

proc merge_box {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# P-tap ring on B around a box, 0.3 um clear of it, drawn unless dry
proc ring_around {box {dry 0} {clear 0.3}} {
    lassign $box x1 y1 x2 y2
    return [guard_ring [expr {$x1 - $clear}] [expr {$y1 - $clear}] [expr {$x2 + $clear}] [expr {$y2 + $clear}] \
        -type p -net B -dry $dry]
}

# Clear a box of the given layers
proc erase_box {layers x1 y1 x2 y2} {
    foreach layer $layers {
        set coords {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coords [expr {round($value / 0.005)}]i
        }
        box values {*}$coords
        erase $layer
    }
}

# Write a cell from its rows and ring
proc finish {cell rows ring} {
    global output
    set ports {}
    set devices {}
    foreach row $rows {
        set ports [dict merge $ports [dict get $row ports]]
        lappend devices {*}[dict get $row devices]
    }
    set ports [dict merge $ports [dict get $ring ports]]
    write_cell $cell [dict create ports $ports devices $devices] $output
    puts "case: wrote $cell"
}

# Draw a case inside a catch, so that any error fails the Magic run
proc draw_case {cell body} {
    if {[catch {
        load $cell -silent
        uplevel 1 $body
    } problem]} {
        puts "case: error: $problem"
        exit 1
    }
    quit -noprompt
}
