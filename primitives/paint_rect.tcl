# Rectangle painting on the 5 nm grid

proc paint_rect {layer x1 y1 x2 y2} {
    set unit [cif scale out]
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [expr {round($value / 0.005) * round(0.005 / $unit)}]i
    }
    box values {*}$coords
    paint $layer
}
