# Interdigitated current mirror

# The mirror is drawn as a centroid pair whose two devices share the gate
# net DIN, the input device being A with its drain on DIN. A 1:1 mirror
# takes the pair's own island and its mirror image. Other ratios put the
# input fingers in the middle of one row with half the output fingers on
# either side, and an odd input count gets an island of its own, since a
# run of input fingers between two source strips must be even.
proc interdigitated_mirror {args} {
    set opt [dict merge {-type n -w 1.0 -l 0.5 -input 2 -ratio 1 -dry 0} $args]
    set inputs [dict get $opt -input]
    set ratio [dict get $opt -ratio]
    set outputs [expr {$inputs * $ratio}]

    # Arrange the fingers in one row
    if {$ratio == 1 && $inputs % 2 == 0} {
        set island [concat [lrepeat [expr {$inputs / 2}] A] [lrepeat [expr {$inputs / 2}] B]]
        set row [concat $island | [lreverse $island]]
    } elseif {$outputs % 2 == 0} {
        set side [lrepeat [expr {$outputs / 2}] B]
        if {$inputs % 2} {
            set row [concat $side | [lrepeat $inputs A] | $side]
        } else {
            set row [concat $side [lrepeat $inputs A] $side]
        }
    } else {
        error "interdigitated_mirror: $outputs output fingers cannot sit evenly about the input"
    }

    set result [centroid_pair -type [dict get $opt -type] -w [dict get $opt -w] -l [dict get $opt -l] \
        -arrangement [list $row] -nets {DA DIN GA DIN GB DIN DB DOUT} -names {A MIN B MOUT} -dry [dict get $opt -dry]]

    # Name the fingers and centroids by drain
    foreach key {fingers centroids} {
        set named {}
        dict for {label value} [dict get $result $key] {
            dict set named [dict get {A DIN B DOUT} $label] $value
        }
        dict set result $key $named
    }
    return $result
}
