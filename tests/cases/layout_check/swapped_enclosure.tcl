# N-tap ring on NW inside a p-tap ring on PW, the reverse of a deep n-well enclosure
source [file join [file dirname [info script]] draw.tcl]
draw_case swapped_enclosure {
    set well [guard_ring 0 0 4 4 -type n -well 1 -net NW]
    set body [guard_ring -1.5 -1.5 5.5 5.5 -type p -net PW]
    write_cell swapped_enclosure [dict create ports [dict merge [dict get $well ports] [dict get $body ports]] devices {}] $output
    puts "case: wrote swapped_enclosure"
}
