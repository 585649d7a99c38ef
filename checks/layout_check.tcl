# Layout structure check

crashbackups stop
drc off
units internal
snap internal

namespace eval layout_check {
    variable cell ?
    variable problems 0
    variable work {}
    variable unit 0.005
    variable step 1

    # Tile types by role, as Magic names them in a saved cell
    variable gate_layers {
        nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd
        pmoslvt pmosmvt pmoshvt nmoslvt
    }
    variable plate_layers {mimcap mimcapcontact mimcap2 mimcap2contact}
    variable active_layers {ndiff pdiff mvndiff mvpdiff ndiffc pdiffc mvndiffc mvpdiffc}
    variable tap_layers {psubdiff {psubdiff psubdiffcont} nsubdiff {nsubdiff nsubdiffcont}}
    variable well_layers {nwell dnwell pwell}
    variable selector_terms {gate drain source top bottom model}
}

# Report a line, a problem or a fatal error
proc layout_check::say {text} {
    variable cell
    puts "layout_check: $cell: $text"
}

proc layout_check::problem {text} {
    variable problems
    incr problems
    say "problem: $text"
}

proc layout_check::fatal {text} {
    return -code error -errorcode LAYOUT_CHECK $text
}

# Name at most five items of a list
proc layout_check::some {items} {
    if {[llength $items] <= 5} {
        return [join $items {, }]
    }
    return "[join [lrange $items 0 4] {, }] and [expr {[llength $items] - 5}] more"
}

proc layout_check::plural {count noun} {
    return [expr {$count == 1 ? "$count $noun" : "$count ${noun}s"}]
}

# Format internal units as um or nm
proc layout_check::um {value} {
    variable unit
    return [format %.3f [expr {$value * $unit}]]
}

proc layout_check::point {x y} {
    return "([um $x], [um $y]) um"
}

proc layout_check::nm {value} {
    variable unit
    return [format %.1f [expr {$value * $unit * 1000.0}]]
}

# Split Tcl-like text into commands without evaluating them, each with its first line
proc layout_check::commands {text first where} {
    set result {}
    set buffer {}
    set start $first
    set number [expr {$first - 1}]
    foreach line [split $text \n] {
        incr number
        if {$buffer eq {}} {
            set start $number
            set trimmed [string trim $line]
            if {$trimmed eq {} || [string index $trimmed 0] eq "#"} {
                continue
            }
        }
        append buffer $line \n
        if {[info complete $buffer]} {
            if {[catch {llength $buffer} count]} {
                fatal "$where:$start: cannot parse: [string trim [lindex [split $buffer \n] 0]]"
            }
            if {$count} {
                lappend result [list $start [lrange $buffer 0 end]]
            }
            set buffer {}
        }
    }
    if {[string trim $buffer] ne {}} {
        fatal "$where:$start: unbalanced braces or quotes from here to the end of the file"
    }
    return $result
}

# Check a selector such as {gate GA} or {gate VREFP !drain VREFP}
proc layout_check::parse_selector {selector where} {
    variable selector_terms
    if {[catch {llength $selector} count] || $count == 0 || $count % 2} {
        fatal "$where: selector '$selector' is not a list of terminal and net pairs"
    }
    foreach {term value} $selector {
        set bare [string trimleft $term !]
        if {$bare ni $selector_terms || [string length $term] - [string length $bare] > 1} {
            fatal "$where: unknown terminal '$term' in selector '$selector' (known: $selector_terms)"
        }
        if {$value eq {}} {
            fatal "$where: empty net in selector '$selector'"
        }
    }
    return $selector
}

# Read the options of a declaration against the allowed ones
proc layout_check::options {words allowed where} {
    set result {}
    if {[llength $words] % 2} {
        fatal "$where: options '$words' do not come in pairs"
    }
    foreach {option value} $words {
        if {$option ni $allowed} {
            fatal "$where: unknown option '$option' (allowed: $allowed)"
        }
        if {[dict exists $result $option]} {
            fatal "$where: option $option is given twice"
        }
        dict set result $option $value
    }
    return $result
}

proc layout_check::selectors {list where} {
    if {[catch {llength $list} count] || $count == 0} {
        fatal "$where: '$list' is not a list of selectors"
    }
    set result {}
    foreach selector $list {
        lappend result [parse_selector $selector $where]
    }
    return $result
}

# Read the declarations of one cell. The file holds "cell NAME {...}"
# blocks, each line of which is one of
#   ring NAME -layer psubdiff|nsubdiff ?-net NET? ?-encloses SELECTORS? ?-excludes SELECTORS?
#       ?-inside RING? ?-well nwell|dnwell|pwell?
#   pair NAME SELECTOR SELECTOR ?-fingers {COUNT COUNT}?
#   mirror NAME SELECTOR SELECTOR ?-fingers {COUNT COUNT}?
#   dummies NAME -devices SELECTORS ?-net NET?
# A selector picks the devices, never a dummy, whose terminals match each
# of its terms: gate, drain or source (either diffusion) of a transistor,
# top or bottom of a capacitor, or model, a glob on the model name. A term
# with a leading "!" must not match. A net is a port of the subcircuit or a
# net that a label names in the layout. The text is parsed, never evaluated.
proc layout_check::declarations {path wanted} {
    variable tap_layers
    variable well_layers
    set file [open $path]
    set text [read $file]
    close $file
    set found {}
    set body_line 0
    foreach command [commands $text 1 $path] {
        lassign $command line words
        if {[lindex $words 0] ne "cell" || [llength $words] != 3} {
            fatal "$path:$line: expected 'cell NAME {DECLARATIONS}', not '[string range [join $words] 0 60]'"
        }
        lassign $words keyword name body
        if {$name eq $wanted} {
            if {$found ne {}} {
                fatal "$path:$line: cell $name is declared again (first at line $body_line)"
            }
            set found [list $body]
            set body_line $line
        }
    }
    if {$found eq {}} {
        fatal "$path: no declaration for cell $wanted"
    }

    set structures {}
    set names {}
    set rings {}
    foreach command [commands [lindex $found 0] $body_line $path] {
        lassign $command line words
        set where "$path:$line"
        set kind [lindex $words 0]
        set name [lindex $words 1]
        if {$kind ni {ring pair mirror dummies}} {
            fatal "$where: unknown structure kind '$kind' (known: ring pair mirror dummies)"
        }
        if {$name eq {} || [string index $name 0] eq "-"} {
            fatal "$where: $kind has no name"
        }
        if {[dict exists $names $name]} {
            fatal "$where: a structure named $name is already declared"
        }
        dict set names $name 1
        set structure [dict create kind $kind name $name where $where]
        switch $kind {
            ring {
                set given [options [lrange $words 2 end] {-layer -net -encloses -excludes -inside -well} $where]
                if {![dict exists $given -layer]} {
                    fatal "$where: ring $name has no -layer"
                }
                set layer [dict get $given -layer]
                if {![dict exists $tap_layers $layer]} {
                    fatal "$where: unknown tap layer '$layer' for ring $name (known: [dict keys $tap_layers])"
                }
                dict set structure layer $layer
                dict set structure net [expr {[dict exists $given -net] ? [dict get $given -net] : {}}]
                set outer [expr {[dict exists $given -inside] ? [dict get $given -inside] : {}}]
                if {$outer ne {} && ![dict exists $rings $outer]} {
                    fatal "$where: ring $name is declared inside $outer, which is not a ring declared above it"
                }
                dict set structure inside $outer
                dict set rings $name 1
                set well [expr {[dict exists $given -well] ? [dict get $given -well] : {}}]
                if {$well ne {} && $well ni $well_layers} {
                    fatal "$where: unknown well layer '$well' for ring $name (known: $well_layers)"
                }
                dict set structure well $well
                foreach option {-encloses -excludes} {
                    set list {}
                    if {[dict exists $given $option]} {
                        set list [selectors [dict get $given $option] $where]
                    }
                    dict set structure [string range $option 1 end] $list
                }
            }
            pair - mirror {
                if {[llength $words] < 4} {
                    fatal "$where: expected '$kind NAME SELECTOR SELECTOR ?-fingers {COUNT COUNT}?'"
                }
                dict set structure first [parse_selector [lindex $words 2] $where]
                dict set structure second [parse_selector [lindex $words 3] $where]
                set given [options [lrange $words 4 end] {-fingers} $where]
                set fingers {}
                if {[dict exists $given -fingers]} {
                    set fingers [dict get $given -fingers]
                    if {[catch {llength $fingers} count] || $count != 2
                            || ![string is integer -strict [lindex $fingers 0]] || [lindex $fingers 0] < 1
                            || ![string is integer -strict [lindex $fingers 1]] || [lindex $fingers 1] < 1} {
                        fatal "$where: -fingers of $kind $name must be two positive counts, not '$fingers'"
                    }
                }
                dict set structure fingers $fingers
            }
            dummies {
                set given [options [lrange $words 2 end] {-devices -net} $where]
                if {![dict exists $given -devices]} {
                    fatal "$where: dummies $name has no -devices"
                }
                dict set structure devices [selectors [dict get $given -devices] $where]
                dict set structure net [expr {[dict exists $given -net] ? [dict get $given -net] : {}}]
            }
        }
        lappend structures $structure
    }
    if {![llength $structures]} {
        fatal "$path:$body_line: cell $wanted declares no structure"
    }
    return $structures
}

# Ports of a subcircuit, continuation lines joined
proc layout_check::subcircuit_ports {path wanted} {
    set file [open $path]
    set text [read $file]
    close $file
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    foreach line $joined {
        if {[catch {lindex $line 0} first]} {
            continue
        }
        if {[string tolower $first] eq ".subckt" && [lindex $line 1] eq $wanted} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    fatal "$path: no .subckt $wanted"
}

# Read the rectangles and labels of a saved flat cell
proc layout_check::read_cell {path} {
    if {![file exists $path]} {
        fatal "Magic wrote no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set rects {}
    set labels {}
    set layer {}
    set number 0

    # Magic saves a cell at the coarsest scale that holds it, given by its
    # magscale line, so coordinates are brought back to internal units
    lassign [tech lambda] session_numerator session_denominator
    set numerator 1
    set denominator 1
    set factor [expr {$session_denominator / $session_numerator}]
    foreach line [split $text \n] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer in {{} labels end}} {
                fatal "$path:$number: rectangle outside a layer section"
            }
            dict lappend rects $layer [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
                [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.+)$} $line -> \
                label_layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $label_layer [expr {$x1 * $factor}] [expr {$y1 * $factor}] 0]
        } elseif {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ -?\d+ -?\d+ (.+)$} $line -> \
                label_layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $label_layer [expr {$x1 * $factor}] [expr {$y1 * $factor}] 0]
        } elseif {[regexp {^port \d+ \S+$} $line]} {
            if {![llength $labels]} {
                fatal "$path:$number: port line before any label"
            }
            lset labels end 4 1
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {($numerator * $session_denominator) % ($denominator * $session_numerator)} {
                fatal "$path: magscale $numerator $denominator is finer than the internal grid"
            }
            set factor [expr {($numerator * $session_denominator) / ($denominator * $session_numerator)}]
        } elseif {[regexp {^(magic|tech \S+|timestamp \d+|string .*|)$} $line]} {
            continue
        } else {
            fatal "$path:$number: cannot parse '$line'"
        }
    }
    return [dict create rects $rects labels $labels]
}

# Read the nodes, name equivalences and devices of an extracted flat cell
proc layout_check::read_extraction {path} {
    if {![file exists $path]} {
        fatal "Magic wrote no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set nodes {}
    set equivalent {}
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq {}} {
            continue
        }
        if {[catch {llength $line}]} {
            fatal "$path:$number: cannot parse '$line'"
        }
        set keyword [lindex $line 0]
        switch $keyword {
            node - substrate {
                lappend nodes [lindex $line 1]
            }
            equiv {
                lappend equivalent [lrange $line 1 2]
            }
            device {
                lassign $line - class model x1 y1
                if {$class ni {msubckt csubckt mosfet subckt rsubckt}} {
                    fatal "$path:$number: device class '$class' is not handled"
                }
                set index 7
                set parameters {}
                while {$index < [llength $line] && [regexp {^[A-Za-z_][A-Za-z0-9_]*=} [lindex $line $index]]} {
                    lappend parameters [lindex $line $index]
                    incr index
                }
                set substrate [lindex $line $index]
                set terminals {}
                foreach {name length attributes} [lrange $line [expr {$index + 1}] end] {
                    lappend terminals $name
                }
                if {![string is integer -strict $x1] || ![string is integer -strict $y1] || [llength $terminals] < 2} {
                    fatal "$path:$number: cannot parse device '$line'"
                }
                lappend devices [dict create model $model x $x1 y $y1 parameters $parameters \
                    substrate $substrate terminals $terminals line $number]
            }
            timestamp - version - tech - style - scale - resistclasses - parameters - cap - attr - port -
            killnode - resist - distance - subcap - abstract {
                continue
            }
            default {
                fatal "$path:$number: unexpected '$keyword' line"
            }
        }
    }
    return [dict create nodes $nodes equivalent $equivalent devices $devices]
}

# Node names joined by equiv lines
proc layout_check::canonical {name} {
    variable parent
    if {![info exists parent($name)]} {
        return $name
    }
    while {$parent($name) ne $name} {
        set name $parent($name)
    }
    return $name
}

proc layout_check::join_names {first second} {
    variable parent
    foreach name [list $first $second] {
        if {![info exists parent($name)]} {
            set parent($name) $name
        }
    }
    set first [canonical $first]
    set second [canonical $second]
    if {$first ne $second} {
        set parent($second) $first
    }
}

# Union of the given layers as maximal rectangles. Magic merges the paint
# of one type, so the rectangles are painted as metal1 into a scratch cell
# and read back. Contact cuts then no longer split the taps into small
# tiles, which keeps the flood-fill grid small.
proc layout_check::merged {name rects layers} {
    variable work
    set all {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend all {*}[dict get $rects $layer]
        }
    }
    if {![llength $all]} {
        return {}
    }
    set scratch layout_check_$name
    load $scratch -silent
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        paint metal1
    }
    save [file join $work $scratch]
    set result [dict get [read_cell [file join $work $scratch.mag]] rects]
    if {![dict exists $result metal1]} {
        fatal "the merged $name layers came back empty"
    }
    return [dict get $result metal1]
}

# Group rectangles that overlap or share an edge of some length, as Magic connects them
proc layout_check::components {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set owner($index) $index
    }
    set size 400
    foreach rect $rects index [lsearch -all $rects *] {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                lappend bucket($bx,$by) $index
            }
        }
    }
    foreach key [array names bucket] {
        set members $bucket($key)
        foreach first $members {
            lassign [lindex $rects $first] ax1 ay1 ax2 ay2
            foreach second $members {
                if {$second <= $first} {
                    continue
                }
                lassign [lindex $rects $second] bx1 by1 bx2 by2
                set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                    set root_a $first
                    while {$owner($root_a) != $root_a} { set root_a $owner($root_a) }
                    set root_b $second
                    while {$owner($root_b) != $root_b} { set root_b $owner($root_b) }
                    if {$root_a != $root_b} {
                        set owner($root_b) $root_a
                    }
                }
            }
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        set root $index
        while {$owner($root) != $root} { set root $owner($root) }
        dict lappend groups $root [lindex $rects $index]
    }
    return [dict values $groups]
}

proc layout_check::bounds {rects} {
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc layout_check::inside {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [expr {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2}]
}

# Flood fill from outside a set of rectangles on the grid of their edges.
# Gives whether any free cell stays unreached (a hole), for each point
# whether the fill reaches it, and the centres of the hole cells.
proc layout_check::flood {rects points} {
    lassign [bounds $rects] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    foreach value $xs index [lsearch -all $xs *] {
        set column_of($value) $index
    }
    foreach value $ys index [lsearch -all $ys *] {
        set row_of($value) $index
    }

    # Block the cells under the rectangles
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i $column_of($x1)} {$i < $column_of($x2)} {incr i} {
            for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # Fill from the corner cell, which lies outside every rectangle
    set reached(0,0) 1
    set queue [list 0 0]
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[info exists reached($ni,$nj)] || [info exists blocked($ni,$nj)]} {
                continue
            }
            set reached($ni,$nj) 1
            lappend queue $ni $nj
        }
    }
    set hole [expr {[array size reached] + [array size blocked] < $columns * $rows}]
    set centres {}
    if {$hole} {
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                if {![info exists reached($i,$j)] && ![info exists blocked($i,$j)]} {
                    lappend centres [list [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] \
                        [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]]
                }
            }
        }
    }

    # Look up each point in its cell
    set flags {}
    foreach point $points {
        lassign $point x y
        if {$x <= [lindex $xs 0] || $x >= [lindex $xs end] || $y <= [lindex $ys 0] || $y >= [lindex $ys end]} {
            lappend flags 1
            continue
        }
        set i [lsearch -bisect -real $xs $x]
        set j [lsearch -bisect -real $ys $y]
        lappend flags [expr {[info exists reached($i,$j)] || [info exists blocked($i,$j)]}]
    }
    return [list $hole $flags $centres]
}

# Devices picked by a selector, dummies left out
proc layout_check::select_devices {devices selector} {
    set picked {}
    foreach index [lsearch -all $devices *] {
        set device [lindex $devices $index]
        if {[dict get $device dummy]} {
            continue
        }
        set match 1
        foreach {term value} $selector {
            set negate [expr {[string index $term 0] eq "!"}]
            set term [string trimleft $term !]
            set class [dict get $device class]
            set net [canonical $value]
            switch $term {
                gate { set hit [expr {$class eq "mos" && [dict get $device gate] eq $net}] }
                drain - source { set hit [expr {$class eq "mos" && $net in [dict get $device diffusions]}] }
                top { set hit [expr {$class eq "capacitor" && [dict get $device top] eq $net}] }
                bottom { set hit [expr {$class eq "capacitor" && [dict get $device bottom] eq $net}] }
                model { set hit [string match $value [dict get $device model]] }
            }
            if {$hit == $negate} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend picked $index
        }
    }
    return $picked
}

proc layout_check::describe {device} {
    set where [point [dict get $device cx] [dict get $device cy]]
    if {[dict get $device class] eq "capacitor"} {
        return "unit [dict get $device top]/[dict get $device bottom] at $where"
    }
    return "finger with gate [dict get $device gate] at $where"
}

# Drawn size of a device from its extracted l and w
proc layout_check::size {device} {
    set length ?
    set width ?
    foreach parameter [dict get $device parameters] {
        regexp {^l=(\d+)$} $parameter -> length
        regexp {^w=(\d+)$} $parameter -> width
    }
    if {$length eq "?" || $width eq "?"} {
        return "of unknown size"
    }
    return "W = [um $width] um, L = [um $length] um"
}

# Pick devices for each selector, reporting a selector that picks none
proc layout_check::pick {devices selectors label} {
    set picked {}
    foreach selector $selectors {
        set found [select_devices $devices $selector]
        if {![llength $found]} {
            problem "$label: selector {$selector} picks no device"
        }
        lappend picked {*}$found
    }
    return [lsort -integer -unique $picked]
}

# Area centroid of the gates of some devices
proc layout_check::centroid {devices indices} {
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach index $indices {
        set device [lindex $devices $index]
        set weight [dict get $device area]
        set area [expr {$area + $weight}]
        set sx [expr {$sx + $weight * [dict get $device cx]}]
        set sy [expr {$sy + $weight * [dict get $device cy]}]
    }
    return [list [expr {$sx / $area}] [expr {$sy / $area}]]
}

# Node of the paint of some layers inside a rectangle, from Magic
proc layout_check::node_at {layers rect} {
    lassign $rect x1 y1 x2 y2
    set names {}
    foreach layer $layers {
        select clear
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        select area $layer
        if {[llength [what -list]] && [llength [lindex [what -list] 0]]} {
            set names [getnode]
            break
        }
    }
    select clear
    if {[llength $names] != 1} {
        fatal "Magic gives '$names' as the node of [join $layers /] at [point $x1 $y1]"
    }
    return [canonical [lindex $names 0]]
}

# Net of a tap component, asked of Magic once
proc layout_check::tap_net {component} {
    variable tap_nets
    set key [lindex [dict get $component rects] 0]
    if {![info exists tap_nets($key)]} {
        set tap_nets($key) [node_at [dict get $component types] $key]
    }
    return $tap_nets($key)
}

# Check a declared ring
proc layout_check::check_ring {structure devices taps found wells} {
    set name [dict get $structure name]
    set layer [dict get $structure layer]
    set net [dict get $structure net]
    set outer [dict get $structure inside]
    set label "ring $name"
    set note {}
    if {$outer ne {} && ![dict exists $found $outer]} {
        set note " (not held against ring $outer, which was not found)"
        set outer {}
    }
    set enclosed [pick $devices [dict get $structure encloses] $label]
    set excluded [pick $devices [dict get $structure excludes] $label]
    set points {}
    foreach index [concat $enclosed $excluded] {
        lappend points [list [dict get [lindex $devices $index] cx] [dict get [lindex $devices $index] cy]]
    }
    set inner [llength $enclosed]

    # Components of this tap layer around the enclosed devices and on the
    # declared net. Nets are asked of Magic only here, since tracing a large
    # net takes it a while.
    set candidates {}
    set elsewhere {}
    set around 0
    foreach component [dict get $taps $layer] {
        set box [dict get $component box]
        set holds 1
        foreach point [lrange $points 0 [expr {$inner - 1}]] {
            if {![inside $box {*}$point]} {
                set holds 0
                break
            }
        }
        if {!$holds} {
            continue
        }
        incr around
        set tap_net [tap_net $component]
        if {$net eq {} || $tap_net eq [canonical $net]} {
            lappend candidates [dict set component net $tap_net]
        } else {
            lappend elsewhere $tap_net
        }
    }
    if {![llength $candidates]} {
        set wanted "$layer on [expr {$net eq {} ? "any net" : $net}]"
        if {![llength [dict get $taps $layer]]} {
            set detail "$wanted, no $layer at all"
        } elseif {!$around} {
            set detail "$wanted, no $layer lies around its devices"
        } else {
            set detail "$wanted, the $layer around its devices is on [some [lsort -unique $elsewhere]]"
        }
        problem "ring $name is missing ($detail)$note"
        return {}
    }

    # Find a component that holds the enclosed devices and not the excluded ones
    set gapped {}
    foreach component $candidates {
        set rects [dict get $component rects]

        # A ring declared inside another must lie in one of its holes
        set within_outer 1
        if {$outer ne {}} {
            lassign [lindex $rects 0] x1 y1 x2 y2
            set probe [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            lassign [flood [dict get $found $outer rects] [list $probe]] hole flags
            set within_outer [expr {![lindex $flags 0]}]
        }
        if {!$within_outer} {
            continue
        }

        lassign [flood $rects $points] hole flags centres
        set open_inner [lsearch -all [lrange $flags 0 [expr {$inner - 1}]] 1]
        set closed_outer [lsearch -all [lrange $flags $inner end] 0]
        if {![llength $open_inner] && ![llength $closed_outer] && ($inner > 0 || $hole)} {
            set where [expr {$outer eq {} ? {} : " inside ring $outer"}]
            if {$inner} {
                say "ring $name: $layer on [dict get $component net]$where closed around [plural $inner device]$note"
            } else {
                say "ring $name: $layer on [dict get $component net]$where is closed$note"
            }
            check_well $structure [expr {$inner ? [lrange $points 0 [expr {$inner - 1}]] : $centres}] $wells
            return $component
        }

        # A component whose extent holds the enclosed devices and none of the excluded ones has a gap
        set box [bounds $rects]
        set holds 1
        foreach point $points position [lsearch -all $points *] {
            set within [inside $box {*}$point]
            if {($position < $inner && !$within) || ($position >= $inner && $within)} {
                set holds 0
            }
        }
        if {$holds && $gapped eq {}} {
            set gapped [list $component $open_inner $hole]
        }
    }
    if {$gapped eq {}} {
        set where [expr {$outer eq {} ? {} : " inside ring $outer"}]
        set apart [expr {[llength $excluded] ? " and not around the excluded ones" : ""}]
        problem "ring $name is missing (no $layer on [expr {$net eq {} ? "any net" : $net}]$where lies around its\
            devices$apart)$note"
        return {}
    }
    lassign $gapped component open_inner hole
    if {$inner == 0} {
        problem "ring $name has a gap: its $layer encloses no area$note"
    } else {
        set first [lindex $devices [lindex $enclosed [lindex $open_inner 0]]]
        problem "ring $name has a gap: [plural [llength $open_inner] device] of $inner can be reached from outside,\
            the first a [describe $first]$note"
    }
    return {}
}

# Check that the declared well covers the enclosed devices, or the ring's
# holes where it encloses none
proc layout_check::check_well {structure points wells} {
    set well [dict get $structure well]
    if {$well eq {}} {
        return
    }
    set rects [expr {[dict exists $wells $well] ? [dict get $wells $well] : {}}]
    set bare {}
    foreach point $points {
        set covered 0
        foreach rect $rects {
            if {[inside $rect {*}$point]} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend bare $point
        }
    }
    if {[llength $bare]} {
        problem "ring [dict get $structure name]: $well does not cover [plural [llength $bare] point] of the\
            [llength $points] it encloses, the first at [point {*}[lindex $bare 0]]"
    } else {
        say "ring [dict get $structure name]: $well covers what it encloses"
    }
}

# Check the centroids of a declared pair or mirror, giving its offset
proc layout_check::check_pair {structure devices} {
    variable step
    set kind [dict get $structure kind]
    set name [dict get $structure name]
    set first [select_devices $devices [dict get $structure first]]
    set second [select_devices $devices [dict get $structure second]]
    foreach indices [list $first $second] selector [list [dict get $structure first] [dict get $structure second]] {
        if {![llength $indices]} {
            problem "$kind $name: selector {$selector} picks no device"
            return {}
        }
    }
    foreach index $first {
        if {$index in $second} {
            problem "$kind $name: both selectors pick the [describe [lindex $devices $index]]"
            return {}
        }
    }
    set fingers [dict get $structure fingers]
    if {[llength $fingers]} {
        set found [list [llength $first] [llength $second]]
        if {$found ne $fingers} {
            problem "$kind $name has [join $found { and }] fingers, not the declared [join $fingers { and }]"
        }
    }
    lassign [centroid $devices $first] ax ay
    lassign [centroid $devices $second] bx by
    set dx [expr {abs($ax - $bx)}]
    set dy [expr {abs($ay - $by)}]
    say "$kind $name: {[dict get $structure first]} [plural [llength $first] device] at [point $ax $ay],\
        {[dict get $structure second]} [plural [llength $second] device] at [point $bx $by],\
        offset [nm $dx] nm in x and [nm $dy] nm in y"
    if {$dx > $step + 1e-6 || $dy > $step + 1e-6} {
        problem "$kind $name is off centre by [nm $dx] nm in x and [nm $dy] nm in y, more than [nm $step] nm"
    }
    return [expr {max($dx, $dy)}]
}

# Check that dummies close every row of the picked transistors, and
# surround the picked capacitor units
proc layout_check::check_dummies {structure devices} {
    set name [dict get $structure name]
    set net [dict get $structure net]
    set picked [pick $devices [dict get $structure devices] "dummies $name"]
    if {![llength $picked]} {
        return
    }
    set transistors {}
    set units {}
    foreach index $picked {
        if {[dict get [lindex $devices $index] class] eq "mos"} {
            lappend transistors $index
        } elseif {[dict get [lindex $devices $index] class] eq "capacitor"} {
            lappend units $index
        } else {
            problem "dummies $name: [dict get [lindex $devices $index] model] is neither a transistor nor a capacitor"
        }
    }
    set before $::layout_check::problems

    # Rows are diffusion islands, their ends the outermost fingers along the row
    set islands [lsort -integer -unique [lmap index $transistors {dict get [lindex $devices $index] island}]]
    set island_of [lmap device $devices {dict get $device island}]
    foreach island $islands {
        set members [lsearch -all -exact -integer $island_of $island]
        set xs [lmap index $members {dict get [lindex $devices $index] cx}]
        set ys [lmap index $members {dict get [lindex $devices $index] cy}]
        set spread_x [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        set spread_y [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        if {$spread_x >= $spread_y} {
            set axis cx
            set ends {left right}
        } else {
            set axis cy
            set ends {bottom top}
        }
        set order [lmap index $members {list $index [dict get [lindex $devices $index] $axis]}]
        set order [lsort -real -index 1 $order]
        lassign [lindex $order 0] low
        lassign [lindex $order end] high
        lassign [lindex $order 1] next_low
        lassign [lindex $order end-1] next_high
        foreach index [list $low $high] neighbour [list $next_low $next_high] end $ends {
            set device [lindex $devices $index]
            if {![dict get $device dummy]} {
                problem "dummies $name: the row of [plural [llength $members] finger] at\
                    [point [dict get $device cx] [dict get $device cy]] has no dummy at its $end end\
                    (the [describe $device])"
            } elseif {$net ne {} && [dict get $device gate] ne [canonical $net]} {
                problem "dummies $name: the $end dummy at [point [dict get $device cx] [dict get $device cy]]\
                    is tied to [dict get $device gate], not $net"
            } elseif {$neighbour ne {} && [size [lindex $devices $neighbour]] ne [size $device]} {
                problem "dummies $name: the $end dummy at [point [dict get $device cx] [dict get $device cy]]\
                    is [size $device], unlike the [size [lindex $devices $neighbour]] finger beside it"
            }
        }
    }
    if {[llength $islands] && $::layout_check::problems == $before} {
        say "dummies $name: [plural [llength $islands] row] of [plural [llength $transistors] "picked finger"]\
            end in dummies at both ends"
    }

    # Capacitor units lie on the grid of their centres, and no path from outside
    # may reach an active unit between dummy units, corners included
    if {[llength $units]} {
        set array_units [lsearch -all [lmap device $devices {dict get $device class}] capacitor]
        set columns [lsort -real -unique [lmap index $array_units {dict get [lindex $devices $index] cx}]]
        set rows [lsort -real -unique [lmap index $array_units {dict get [lindex $devices $index] cy}]]
        set ring 0
        set active [size [lindex $devices [lindex $units 0]]]
        foreach index $array_units {
            set device [lindex $devices $index]
            set i [lsearch -exact -real $columns [dict get $device cx]]
            set j [lsearch -exact -real $rows [dict get $device cy]]
            if {[dict get $device dummy]} {
                set wall($i,$j) 1
                incr ring
                if {$net ne {} && [dict get $device top] ne [canonical $net]} {
                    problem "dummies $name: the dummy [describe $device] is tied to [dict get $device top], not $net"
                }
                if {[size $device] ne $active} {
                    problem "dummies $name: the dummy [describe $device] is [size $device], unlike the $active active units"
                }
            }
        }
        set reached(-1,-1) 1
        set queue {-1 -1}
        set head 0
        set width [llength $columns]
        set height [llength $rows]
        while {$head < [llength $queue]} {
            set i [lindex $queue $head]
            set j [lindex $queue [expr {$head + 1}]]
            incr head 2
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < -1 || $nj < -1 || $ni > $width || $nj > $height} {
                    continue
                }
                if {[info exists reached($ni,$nj)] || [info exists wall($ni,$nj)]} {
                    continue
                }
                set reached($ni,$nj) 1
                lappend queue $ni $nj
            }
        }
        set open {}
        foreach index $units {
            set device [lindex $devices $index]
            set i [lsearch -exact -real $columns [dict get $device cx]]
            set j [lsearch -exact -real $rows [dict get $device cy]]
            if {[info exists reached($i,$j)]} {
                lappend open $index
            }
        }
        if {[llength $open]} {
            problem "dummies $name: [plural [llength $open] "active unit"] of [llength $units] can be reached from\
                outside the $ring dummy units, the first the [describe [lindex $devices [lindex $open 0]]]"
        }

        # Every place on the edge of the grid must hold a dummy unit. A corner
        # left out is reached only diagonally, and where the unit inside it is
        # a dummy too the fill above stops there.
        set bare {}
        for {set j 0} {$j < $height} {incr j} {
            for {set i 0} {$i < $width} {incr i} {
                if {($i == 0 || $j == 0 || $i == $width - 1 || $j == $height - 1) && ![info exists wall($i,$j)]} {
                    lappend bare [point [lindex $columns $i] [lindex $rows $j]]
                }
            }
        }
        if {[llength $bare]} {
            problem "dummies $name: [plural [llength $bare] place] on the edge of the $width by $height grid\
                [expr {[llength $bare] == 1 ? "holds" : "hold"}] no dummy unit, the first at [lindex $bare 0]"
        }
        if {![llength $open] && ![llength $bare]} {
            say "dummies $name: $ring dummy units on a $width by $height grid surround [plural [llength $units] "active unit"]"
        }
    }
}

# Compare the port labels with the subcircuit and check that they are
# distinct nets. A label is taken as a port where Magic marks it as one or
# where it names a port of the subcircuit, because a point label loses its
# port mark through GDS. Other labels only name internal nets, which
# selectors can then pick.
proc layout_check::check_ports {labels ports nodes} {
    set labelled [lsort -unique [lmap label $labels {
        if {![lindex $label 4] && [lindex $label 0] ni $ports} continue
        lindex $label 0
    }]]
    foreach port $ports {
        if {$port ni $labelled} {
            problem "port $port of the netlist has no label in the layout"
        }
    }
    foreach name $labelled {
        if {$name ni $ports} {
            problem "label $name in the layout is not a port of the netlist"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        problem "the netlist lists a port twice: $ports"
    }
    set before $::layout_check::problems
    foreach name $labelled {
        set count [llength [lsearch -all -exact $nodes $name]]
        if {$count == 0 && [canonical $name] eq $name} {
            problem "port $name is on no net"
        } elseif {$count > 1} {
            problem "port $name is split over $count unconnected nets"
        }
    }
    set seen {}
    foreach name $labelled {
        set node [canonical $name]
        if {[dict exists $seen $node]} {
            problem "ports [dict get $seen $node] and $name are shorted"
        } else {
            dict set seen $node $name
        }
    }
    if {[llength $labelled] && $::layout_check::problems == $before} {
        say "ports [join $labelled { }] are distinct nets"
    }
}

proc layout_check::run {} {
    variable cell
    variable work
    variable unit
    variable step
    variable gate_layers
    variable plate_layers
    variable active_layers
    variable tap_layers

    # Read the inputs
    foreach name {CHECK_CELL CHECK_LAYOUT CHECK_NETLIST CHECK_STRUCTURES} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            fatal "$name is not set"
        }
    }
    set cell $::env(CHECK_CELL)
    set layout $::env(CHECK_LAYOUT)
    set netlist $::env(CHECK_NETLIST)
    set declared $::env(CHECK_STRUCTURES)
    foreach {what path} [list layout $layout netlist $netlist "declaration file" $declared] {
        if {![file isfile $path]} {
            fatal "no $what at $path"
        }
    }
    set structures [declarations $declared $cell]
    say "[plural [llength $structures] structure] declared in $declared"
    set ports [subcircuit_ports $netlist $cell]

    # Flatten and extract in a scratch folder
    set work build/layout_check/$cell
    if {[info exists ::env(CHECK_WORK)] && $::env(CHECK_WORK) ne {}} {
        set work $::env(CHECK_WORK)
    }
    file mkdir $work
    foreach stale [glob -nocomplain -directory $work layout_check_*.mag layout_check_*.ext] {
        file delete $stale
    }
    say "reading $layout"
    gds read $layout
    if {$cell ni [cellname list allcells]} {
        fatal "$layout holds no cell $cell (Magic read [join [cellname list allcells] {, }])"
    }
    load $cell
    flatten layout_check_flat
    load layout_check_flat
    set unit [expr {round([cif scale out] * 1e7) / 1e7}]
    set step [expr {round(0.005 / $unit)}]
    extract path $work
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    save [file join $work layout_check_flat]
    set geometry [read_cell [file join $work layout_check_flat.mag]]
    set rects [dict get $geometry rects]

    # Read the extraction, which Magic does not write for a cell without paint
    set extracted [dict create nodes {} equivalent {} devices {}]
    if {[dict size $rects]} {
        set extracted [read_extraction [file join $work layout_check_flat.ext]]
    } else {
        problem "$layout gives cell $cell without any paint"
    }
    foreach pair [dict get $extracted equivalent] {
        join_names {*}$pair
    }
    set nodes [dict get $extracted nodes]

    # Check that every declared net exists
    set known [lsort -unique [concat $ports $nodes [concat {*}[dict get $extracted equivalent]]]]
    set unknown {}
    foreach structure $structures {
        set nets {}
        if {[dict exists $structure net] && [dict get $structure net] ne {}} {
            lappend nets [dict get $structure net]
        }
        foreach key {encloses excludes devices} {
            if {[dict exists $structure $key]} {
                foreach selector [dict get $structure $key] {
                    foreach {term value} $selector {
                        if {$term ni {model !model}} {
                            lappend nets $value
                        }
                    }
                }
            }
        }
        foreach key {first second} {
            if {[dict exists $structure $key]} {
                foreach {term value} [dict get $structure $key] {
                    if {$term ni {model !model}} {
                        lappend nets $value
                    }
                }
            }
        }
        foreach net $nets {
            if {$net ni $known} {
                lappend unknown "$net ([dict get $structure where])"
            }
        }
    }
    if {[llength $unknown]} {
        fatal "unknown [expr {[llength $unknown] == 1 ? "net" : "nets"}] [join [lsort -unique $unknown] {, }],\
            neither a port of $netlist nor a net of the layout"
    }

    # Merge gates, plates, islands and taps apart, since a capacitor may lie
    # over transistors, then place each device on them
    set shapes [dict create \
        mos [components [merged gates $rects $gate_layers]] \
        capacitor [components [merged plates $rects $plate_layers]]]
    set islands [components [merged islands $rects [concat $active_layers $gate_layers]]]
    set devices {}
    set counts {mos 0 capacitor 0 other 0}
    foreach device [dict get $extracted devices] {
        set model [dict get $device model]
        set terminals [lmap name [dict get $device terminals] {canonical $name}]
        set x [dict get $device x]
        set y [dict get $device y]
        if {[string match *cap_mim* $model]} {
            set class capacitor
            lassign $terminals top bottom
            dict set device top $top
            dict set device bottom $bottom
            dict set device dummy [expr {$top eq $bottom}]
        } elseif {[regexp {fet} $model]} {
            set class mos
            dict set device gate [lindex $terminals 0]
            dict set device diffusions [lrange $terminals 1 end]
            dict set device dummy [expr {[llength [lsort -unique $terminals]] == 1}]
        } else {
            set class other
            dict set device dummy 0
        }
        dict set device class $class
        dict incr counts $class

        # Gate area and centroid from the merged gate paint at the device origin
        set found {}
        foreach component [expr {$class eq "other" ? {} : [dict get $shapes $class]}] {
            foreach rect $component {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $x && $x < $x2 && $y1 <= $y && $y < $y2} {
                    set found $component
                    break
                }
            }
            if {$found ne {}} {
                break
            }
        }
        if {$found eq {}} {
            if {$class eq "other"} {
                set found [list [list $x $y [expr {$x + 1}] [expr {$y + 1}]]]
            } else {
                fatal "no gate paint at the origin [point $x $y] of the $model on line [dict get $device line]"
            }
        }
        set area 0.0
        set sx 0.0
        set sy 0.0
        foreach rect $found {
            lassign $rect x1 y1 x2 y2
            set weight [expr {double($x2 - $x1) * ($y2 - $y1)}]
            set area [expr {$area + $weight}]
            set sx [expr {$sx + $weight * ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + $weight * ($y1 + $y2) / 2.0}]
        }
        dict set device area $area
        dict set device cx [expr {$sx / $area}]
        dict set device cy [expr {$sy / $area}]

        # Diffusion island of a transistor
        dict set device island -1
        if {$class eq "mos"} {
            foreach component $islands index [lsearch -all $islands *] {
                foreach rect $component {
                    if {[inside $rect $x $y]} {
                        dict set device island $index
                        break
                    }
                }
                if {[dict get $device island] >= 0} {
                    break
                }
            }
            if {[dict get $device island] < 0} {
                fatal "no diffusion around the $model at [point $x $y]"
            }
        }
        lappend devices $device
    }
    say "extracted [dict get $counts mos] transistors, [dict get $counts capacitor] capacitors,\
        [dict get $counts other] other devices and [llength [lsort -unique $nodes]] nets"

    # Tap components and their nets, probed on the flat cell
    set merged_taps {}
    foreach {layer types} $tap_layers {
        dict set merged_taps $layer [components [merged $layer $rects $types]]
    }
    load [file join $work layout_check_flat]
    set taps {}
    foreach {layer types} $tap_layers {
        set found {}
        foreach component [dict get $merged_taps $layer] {
            lappend found [dict create rects $component box [bounds $component] types $types]
        }
        dict set taps $layer $found
        if {[llength $found]} {
            say "[plural [llength $found] "separate $layer tap"]"
        }
    }

    # Check the ports and each declared structure
    check_ports [dict get $geometry labels] $ports $nodes
    set worst {}
    set rings {}
    foreach structure $structures {
        switch [dict get $structure kind] {
            ring {
                set component [check_ring $structure $devices $taps $rings $rects]
                if {$component ne {}} {
                    dict set rings [dict get $structure name] $component
                }
            }
            pair - mirror {
                set offset [check_pair $structure $devices]
                if {$offset ne {} && ($worst eq {} || $offset > [lindex $worst 0])} {
                    set worst [list $offset [dict get $structure kind] [dict get $structure name]]
                }
            }
            dummies {
                check_dummies $structure $devices
            }
        }
    }
    if {$worst ne {}} {
        lassign $worst offset kind name
        say "worst centroid offset [nm $offset] nm ($kind $name), allowed [nm $step] nm"
    }
}

# Run, turning any error, Magic's included, into a failing exit
if {[catch {layout_check::run} message]} {
    layout_check::say "error: $message"
    incr layout_check::problems
}
set count $layout_check::problems
if {$count} {
    layout_check::say "fail ([layout_check::plural $count problem])"
    exit 1
}
layout_check::say pass
quit -noprompt
