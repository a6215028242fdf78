proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc around {layer margin x1 y1 x2 y2} {
    rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

proc place {name angle x y} {
    select cell $name
    if {$angle != 0} {rotate $angle}
    lassign [box values] llx lly urx ury
    move e [expr {$x - ($llx + $urx) / 2.0}]
    move n [expr {$y - ($lly + $ury) / 2.0}]
    select clear
}

# The generator's ring, with Metal1 widened on every side
proc substrate_ring {west south east north} {
    box values $west $south $east $north
    sg13g2::subconn_guard_draw
    foreach {x1 y1 x2 y2} [list \
            $west $south $west $north \
            $east $south $east $north \
            $west $north $east $north \
            $west $south $east $south] {
        around m1 0.25 $x1 $y1 $x2 $y2
    }
}
