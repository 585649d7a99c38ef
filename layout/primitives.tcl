# Primitive library layouts

crashbackups stop
drc off
units internal
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]

# Exit with a failing status on any error, which Magic would otherwise
# report and then carry on past
if {[catch {
    # Read the primitives and the sizes
    foreach file [lsort [glob -directory [file join $root primitives] *.tcl]] {
        source $file
    }
    source [file join $root design primitive_sizes.tcl]
    set output [file join $root build primitives]
    file mkdir $output

    # Pick the cells, every one unless PRIMITIVE_CELLS names some
    set wanted [dict keys $primitive_cells]
    if {[info exists ::env(PRIMITIVE_CELLS)] && $::env(PRIMITIVE_CELLS) ne ""} {
        set wanted $::env(PRIMITIVE_CELLS)
    }

    # Draw and write each cell
    foreach cell $wanted {
        if {![dict exists $primitive_cells $cell]} {
            error "no cell $cell in design/primitive_sizes.tcl"
        }
        puts "primitives: drawing $cell"
        load $cell -silent
        set result [{*}[dict get $primitive_cells $cell]]
        lassign [write_cell $cell $result $output] width height
        puts [format "primitives: %s is %.2f x %.2f um, %.1f um2" $cell $width $height [expr {$width * $height}]]
    }
} problem]} {
    puts "primitives: error: $problem"
    exit 1
}
quit -noprompt
