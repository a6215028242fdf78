# CELL
proc open_cell {name} {
    drc off
    units microns
    load $name -silent
    box values 0 0 0 0
}

proc close_cell {name {summary ""}} {
    select top cell
    puts "$name: [box values] um$summary"
    file mkdir build/layout
    gds write build/layout/$name.gds
    quit -noprompt
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc around {layer margin x1 y1 x2 y2} {
    rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts from Metal<from> up to Metal<to>, with a pad on every level. Given a point, it is one cut
# with pads of 0.4, which meet the minimum area of Metal2 to Metal4. Given a rectangle, Magic
# fills it with as many cuts as fit.
proc via_stack {from to x1 y1 args} {
    if {[llength $args] == 0} {
        set margin 0.07
        lassign [list [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}]] \
            x1 y1 x2 y2
    } else {
        lassign $args x2 y2 margin
        if {$margin eq ""} {set margin 0.05}
    }
    for {set level $from} {$level <= $to} {incr level} {around m$level $margin $x1 $y1 $x2 $y2}
    for {set level $from} {$level < $to} {incr level} {rect via$level $x1 $y1 $x2 $y2}
}

# LABELS
# A label on a point or on a rectangle
proc label_net {name layer x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {lassign [list $x1 $y1] x2 y2}
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc label_port {name layer args} {
    label_net $name $layer {*}$args
    select area label
    port make
    select clear
}

# DEVICES
# One move, since Magic refuses a move that would end on an identical copy, and a move east
# then north can pass over one on the way.
proc place {name angle x y} {
    select cell $name
    if {$angle != 0} {rotate $angle}
    lassign [box values] llx lly urx ury
    move to [expr {$x - ($urx - $llx) / 2.0}] [expr {$y - ($ury - $lly) / 2.0}]
    select clear
}

# Generator cell centred on x, y after its turn
proc device {name angle x y generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    place $name $angle $x $y
}

# Square MIM of the given side. The generator clamps a side over 30 um to 30 unless it is given
# its own maximum, and only warns.
proc mim {name x y side args} {
    set limits {}
    if {$side > 30} {set limits {wmax 75 lmax 75}}
    device $name 0 $x $y cap_cmim w $side l $side {*}$limits doports 0 {*}$args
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
