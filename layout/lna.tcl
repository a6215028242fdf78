source [file join [file dirname [info script]] draw.tcl]

# PLAN (um)
# M1's row runs along y = 0 with its gates contacted on the south side. The cascode row sits on
# y = cascode_y with its gates on the north side, and the two rows meet on the cascode strap.
# Slot 7 of the sixteen holds the replica, M1r under M2r. XM2d lies in two blocks at the ends of
# the strap, one row on each side of it. The MIMs stand in one row north of the devices.
set pitch 0.51          ;# finger pitch of the generator
set finger_w 1.75
set slot 6.4            ;# M1 cell of 5.4 and room for the replica's ring
set slots 16
set replica 7
set cascode_y 2.76
set strap_low 1.08      ;# Metal1 of the cascode strap, clear of the rows' other strips
set strap_high 1.68
set ring_south -1.6
set ring_north 6.2
set south_edge -7.6
set mim_y 8.0           ;# bottom of the MIM row
set mim_west -105.6
set island_y 7.0        ;# Metal5 islands under the MIM row

# Cascode fingers over each M1 slot: ibias (XM2), high (XM2h), or split between the two.
array set cascode_gate {0 high 1 high 2 high 3 high 4 high 5 ibias 6 ibias 8 ibias 9 ibias
    10 split 11 high 12 high 13 high 14 high 15 high}

proc slot_x {index} {expr {($index - ($::slots - 1) / 2.0) * $::slot}}

# Strip k of a cell of nf fingers centred on x. Even strips are the generator's drains, which
# carry Via1 when viadrn is set.
proc strip_x {x nf k} {expr {$x + $::pitch * ($k - $nf / 2.0)}}

# NMOS of finger_w fingers with its gates contacted on one side
proc nmos {name x y nf gate_side args} {
    set contacts [expr {$gate_side eq "south" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    device $name 0 $x $y sg13_lv_nmos w $::finger_w l 0.13 nf $nf m 1 conn_gates 1 {*}$contacts \
        viasrc 0 doports 0 {*}$args
    if {[dict get $args viagate] > 0} {gate_strap_m2 $x $y $nf $gate_side}
}

# The generator's Metal2 gate strap carries a short tab at every gate contact. A strip over
# the tabs keeps stubs and extensions from leaving notches between them.
proc gate_strap_m2 {x y nf gate_side} {
    set half [expr {$::pitch * $nf / 2.0}]
    if {$gate_side eq "south"} {
        rect m2 [expr {$x - $half}] [expr {$y - 1.145}] [expr {$x + $half}] [expr {$y - 0.9}]
    } else {
        rect m2 [expr {$x - $half}] [expr {$y + 0.9}] [expr {$x + $half}] [expr {$y + 1.145}]
    }
}

# Metal1 from the odd strips of a cell to a bar at y
proc join_strips {x y_cell nf to} {
    set from [expr {$to > $y_cell ? $y_cell + 0.9 : $y_cell - 0.9}]
    for {set k 1} {$k < $nf + 1} {incr k 2} {
        set sx [strip_x $x $nf $k]
        rect m1 [expr {$sx - 0.13}] $from [expr {$sx + 0.13}] $to
    }
}

open_cell lna

set row_east [expr {[slot_x [expr {$slots - 1}]] + 2.7}]
set replica_x [slot_x $replica]

# M1 ROW AND CASCODE ROW
set m1_names {a b c d e f g h i j k l m n o}
set index 0
set cascode_cells {}
for {set s 0} {$s < $slots} {incr s} {
    if {$s == $replica} continue
    set x [slot_x $s]
    nmos XM1[lindex $m1_names $index] $x 0 10 south viadrn 100 viagate 100
    incr index
    join_strips $x 0 10 $strap_low
    if {$cascode_gate($s) eq "split"} {
        lappend cascode_cells [list XM2_$s [expr {$x - 1.83}] 4 ibias] [list XM2h_$s [expr {$x + 1.32}] 6 high]
    } else {
        lappend cascode_cells [list [expr {$cascode_gate($s) eq "ibias" ? "XM2" : "XM2h"}]_$s $x 10 $cascode_gate($s)]
    }
}
foreach cell $cascode_cells {
    lassign $cell name x nf
    nmos $name $x $cascode_y $nf north viadrn 100 viagate 100
    join_strips $x $cascode_y $nf $strap_high
}

# REPLICA
# M1r's drain joins M2r's source on a strap of its own, mid, inside the replica's ring.
nmos XM1r $replica_x 0 6 south viadrn 100 viagate 100
nmos XM2r $replica_x $cascode_y 7 north viadrn 100 viagate 100
join_strips $replica_x 0 6 $strap_low
join_strips $replica_x $cascode_y 7 $strap_high
rect m1 [expr {$replica_x - 1.4}] $strap_low [expr {$replica_x + 1.95}] $strap_high
set replica_ring [expr {$replica_x - 2.64}]
set replica_ring_east [expr {$replica_x + 2.64}]

# DUMMIES
foreach side {-1 1} {
    set x [expr {$side * ($row_east + 1.16)}]
    nmos XMdummy[expr {$side < 0 ? "w" : "e"}] $x 0 2 south viadrn 0 viagate 0
    rect m1 [expr {$x - 0.3}] [expr {$ring_south + 0.2}] [expr {$x + 0.3}] -1.0
    rect m1 [expr {$x - 0.64}] -1.08 [expr {$x + 0.64}] -0.6
}
set dummy_edge [expr {$row_east + 1.82}]

# XM2D
set block_width [expr {$pitch * 105 + 0.3}]
set block_inner [expr {$dummy_edge + 0.6}]
set block_outer [expr {$block_inner + $block_width}]
set ring_x [expr {$block_outer + 1.45}]
set index 0
foreach side {-1 1} {
    set x [expr {$side * ($block_inner + $block_width / 2.0)}]
    foreach y [list 0 $cascode_y] gate_side {south north} to [list $strap_low $strap_high] {
        nmos XM2d[incr index] $x $y 105 $gate_side viadrn 100 viagate 100
        join_strips $x $y 105 $to
    }
}

# CASCODE STRAP
# Metal1 breaks around the replica's ring, and Metal2 runs over it. The Metal2 strap and the bars
# on both sides are all wider than 0.39 um and run side by side for the whole row, so it keeps
# within 5 nm of the Metal1 strap to leave them 0.24 um apart.
set strap_end [expr {$block_outer - 0.065}]
foreach {x1 x2} [list -$strap_end [expr {$replica_ring - 0.43}] [expr {$replica_ring_east + 0.43}] $strap_end] {
    rect m1 $x1 $strap_low $x2 $strap_high
    rect via1 [expr {$x1 + 0.1}] [expr {$strap_low + 0.05}] [expr {$x2 - 0.1}] [expr {$strap_high - 0.05}]
}
rect m2 -$strap_end [expr {$strap_low - 0.005}] $strap_end [expr {$strap_high + 0.005}]

# BARS OVER THE ROWS
# A Metal2 bar picks up the generator's Via1 strips, and cuts fill the overlaps above it.
proc bar {layers x1 y1 x2 y2} {
    set previous ""
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
        if {$previous ne ""} {
            set via via[string index $previous 1]
            rect $via [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        }
        set previous $layer
    }
}

lassign {-0.645 0.835} source_low source_high
set drain_low [expr {$cascode_y - 0.835}]
set drain_high [expr {$cascode_y + 0.645}]

# Each M1 cell lifts its sources to TopMetal1 on a stack of its own. The bars stop at the cell's
# ends, so the TopMetal1 strap is the only path along the row, and Magic's R+C extraction, which
# makes each net a tree, cannot send the row's current along a single thin bar.
for {set s 0} {$s < $slots} {incr s} {
    if {$s == $replica} continue
    set x [slot_x $s]
    bar {m2 m3 m4 m5} [expr {$x - 2.65}] $source_low [expr {$x + 2.65}] $source_high
    rect via5 [expr {$x - 2.55}] [expr {$source_low + 0.1}] [expr {$x + 2.55}] [expr {$source_high - 0.1}]
}

# drain bars, joined over the replica's slot on Metal4
set drain_east 90.0
set half_west [list [expr {[slot_x 0] - 2.65}] [expr {[slot_x [expr {$replica - 1}]] + 2.65}]]
set half_east [list [expr {[slot_x [expr {$replica + 1}]] - 2.65}] [expr {[slot_x [expr {$slots - 1}]] + 2.65}]]
foreach half [list $half_west $half_east] {
    lassign $half x1 x2
    bar {m2 m3 m4} $x1 $drain_low $x2 $drain_high
}
rect m4 [lindex $half_west 1] $drain_low $drain_east $drain_high

# replica's vss to its ring, and vb over M2r
rect m2 [expr {$replica_x - 2.83}] $source_low [expr {$replica_x + 2.83}] $source_high
foreach side {-1 1} {
    set x [expr {$replica_x + $side * 2.64}]
    rect via1 [expr {$x - 0.14}] -0.5 [expr {$x + 0.14}] 0.7
}
rect m2 [expr {$replica_x - 1.9}] $drain_low [expr {$replica_x + 1.4}] $drain_high

# vdd_lna on a Metal3 plate over each XM2d block
foreach side {-1 1} {
    set x1 [expr {$side * $block_inner}]
    set x2 [expr {$side * ($block_outer - 0.03)}]
    rect m3 $x1 $source_low $x2 $drain_high
    foreach {y1 y2} [list $source_low $source_high $drain_low $drain_high] {
        bar {m2 m3} $x1 $y1 $x2 $y2
    }
}

# CASCODE GATES
# ibias on Metal3 and high on Metal2 north of the cascode row, low on Metal4 over both. M2r's vb
# riser crosses the ibias line on Metal3, so ibias steps down to Metal2 there.
set gate_strap [expr {$cascode_y + 1.1}]
set ibias_line {4.4 4.9}
set high_line {5.2 5.7}
set low_line {4.4 5.7}
set vb_x [expr {$replica_x - 1.0}]
set ibias_west -51.7
set high_x 34.0
set low_x -30.0
set ibias_east 0
foreach cell $cascode_cells {
    lassign $cell name x nf net
    if {$net eq "ibias"} {
        rect m2 [expr {$x - 0.15}] $gate_strap [expr {$x + 0.15}] [lindex $ibias_line 1]
        via_stack 2 3 $x [expr {[lindex $ibias_line 0] + 0.25}]
        set ibias_east [expr {max($ibias_east, $x + 0.3)}]
    } else {
        rect m2 [expr {$x - 0.15}] $gate_strap [expr {$x + 0.15}] [lindex $high_line 1]
    }
}
rect m3 $ibias_west [lindex $ibias_line 0] [expr {$replica_x - 2.2}] [lindex $ibias_line 1]
rect m3 [expr {$replica_x + 2.2}] [lindex $ibias_line 0] $ibias_east [lindex $ibias_line 1]
rect m2 [expr {$replica_x - 2.6}] [lindex $ibias_line 0] [expr {$replica_x + 2.6}] [lindex $ibias_line 1]
foreach side {-1 1} {
    square via2 [expr {$replica_x + $side * 2.4}] [expr {[lindex $ibias_line 0] + 0.25}] 0.13
}
rect m2 [expr {$replica_x + 0.85}] $gate_strap [expr {$replica_x + 1.15}] [lindex $ibias_line 0]
rect m2 [expr {[slot_x 0] - 0.3}] [lindex $high_line 0] [expr {[slot_x [expr {$slots - 1}]] + 0.3}] [lindex $high_line 1]
rect m4 -[expr {$block_outer + 0.8}] [lindex $low_line 0] [expr {$block_outer + 0.8}] [lindex $low_line 1]

# XM2d's gates, the north rows along their length and the south rows at their outer ends
foreach side {-1 1} {
    for {set tap 0} {$tap < 9} {incr tap} {
        set x [expr {$side * ($block_inner + 1.0 + $tap * 6.5)}]
        rect m2 [expr {$x - 0.15}] $gate_strap [expr {$x + 0.15}] [lindex $low_line 0]
        via_stack 2 4 $x [expr {[lindex $low_line 0] + 0.2}]
    }
    set x [expr {$side * ($block_outer + 0.6)}]
    rect m2 [expr {$side * ($block_outer - 0.5)}] -1.145 $x -0.9
    via_stack 2 4 $x -1.2
    rect m4 [expr {$x - 0.2}] -1.4 [expr {$x + 0.2}] [lindex $low_line 1]
}

# GATE TREE
# An H-tree on Metal2 and Metal3 from g to the sixteen slots, so that every M1 cell sees the
# same path. Each level is wider than the one it feeds. The replica's leaf stays open, and RB
# joins vb to the root bar beside it.
# make review-lna-rc at commit 0c059ec (Magic's R+C extraction) gives 4.80 Ohm from g to each of
# the 15 cells' gates tied together, all within 1 mOhm, and 0.81 Ohm from g to all 150 gates.
set tree_levels {-2.4 0.6 -3.45 0.8 -4.7 1.2 -6.35 1.6}   ;# bar centre and width, leaves first

# Via2 fills the bars only, because the cut grids of overlapping areas clash.
proc tree_rect {x1 y1 x2 y2 {cuts 1}} {
    foreach layer {m2 m3} {rect $layer $x1 $y1 $x2 $y2}
    if {$cuts} {rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]}
}

set centres {}
for {set s 0} {$s < $slots} {incr s} {
    lappend centres [slot_x $s]
    if {$s != $replica} {
        rect m2 [expr {[slot_x $s] - 0.3}] [lindex $tree_levels 0] [expr {[slot_x $s] + 0.3}] -0.9
    }
}
foreach {y width} $tree_levels {next next_width} [concat [lrange $tree_levels 2 end] $south_edge 1.6] {
    set half [expr {$width / 2.0}]
    set next_half [expr {$next_width / 2.0}]
    set joined {}
    foreach {first second} $centres {
        tree_rect [expr {$first - $half}] [expr {$y - $half}] [expr {$second + $half}] [expr {$y + $half}]
        set middle [expr {($first + $second) / 2.0}]
        tree_rect [expr {$middle - $next_half}] $next [expr {$middle + $next_half}] $y 0
        lappend joined $middle
    }
    set centres $joined
}

# RB under the replica, vb at its head and g at its foot under the root bar
set rb_x [expr {$replica_x + 1.2}]
set rb_y -4.15
device XRB 0 $rb_x $rb_y rhigh w 0.5 l 3 bar 0 guard 0 doports 0
rect m2 [expr {$rb_x - 0.2}] [expr {$rb_y + 1.6}] [expr {$rb_x + 0.2}] -0.9

# vb from M1r's gate up through the replica and on north
rect m2 [expr {$vb_x - 0.2}] -1.35 [expr {$vb_x + 0.2}] -0.9
square via2 $vb_x -1.125 0.13
rect m3 [expr {$vb_x - 0.2}] -1.325 [expr {$vb_x + 0.2}] [expr {$ring_north + 1.0}]
square via2 $vb_x $cascode_y 0.13

# SOURCE STRAP
# TopMetal1 runs along M1's row and covers the tree, with a slot over g's root down to the south
# edge. The source port sits beside the slot, next to g, where the source coil joins.
# make review-lna-rc at commit 0c059ec gives 2.17 to 2.30 Ohm from a cell's sources to the port,
# mostly the cell's own contacts and vias, and 0.17 Ohm from all 150 sources to the port.
set source_west [expr {[slot_x 0] - 3.0}]
set source_east [expr {[slot_x [expr {$slots - 1}]] + 3.0}]
set slot_half 2.0
set slot_top -2.0
rect m6 $source_west $slot_top $source_east 0.9
rect m6 $source_west $south_edge -$slot_half $slot_top
rect m6 $slot_half $south_edge $source_east $slot_top

# MIM CAPACITORS
# The bottom plates of Cvc, Clow, Cvb and Chigh are all vss and join across the gaps. Ctune and Cc
# stand in the east column beside the drain port.
set mim_gap 0.3
set x $mim_west
foreach {name side} {XCvc 51.64 XClow 44.72 XCvb 36.51 XChigh 44.72} {
    set plate [expr {$side + 1.2}]
    mim $name [expr {$x + $plate / 2.0}] [expr {$mim_y + $plate / 2.0}] $side
    set left($name) $x
    set x [expr {$x + $plate + $mim_gap}]
    set right($name) [expr {$x - $mim_gap}]
}
foreach {west east height} {XCvc XClow 45.92 XClow XCvb 37.71 XCvb XChigh 37.71} {
    rect m5 [expr {$right($west) - 1.0}] $mim_y [expr {$left($east) + 1.0}] [expr {$mim_y + $height}]
}
set column [expr {$x + 0.7}]
mim XCtune [expr {$column + 10.175}] [expr {$mim_y + 10.175}] 19.15
set cc_y [expr {$mim_y + 20.35 + 1.0}]
mim XCc [expr {$column + 13.51}] [expr {$cc_y + 13.51}] 25.82

# TOP PLATE TAPS
# A riser ends on a Metal5 island under the plate's south edge, and TopVia1 and a TopMetal1 tab
# take it up to the top plate.
proc plate_tap {x from} {
    if {$from < 5} {via_stack $from 5 $x $::island_y}
    square m5 $x $::island_y 0.5
    square via5 $x $::island_y 0.31
    rect m6 [expr {$x - 0.82}] [expr {$::island_y - 0.82}] [expr {$x + 0.82}] [expr {$::mim_y + 1.5}]
}

# ibias from the west end of its line
set ibias_tap -54.5
rect m3 [expr {$ibias_west - 0.2}] [lindex $ibias_line 0] [expr {$ibias_west + 0.2}] [expr {$island_y + 0.2}]
rect m3 $ibias_tap [expr {$island_y - 0.2}] $ibias_west [expr {$island_y + 0.2}]
plate_tap $ibias_tap 3

# low, high and vb
rect m4 [expr {$low_x - 0.2}] [lindex $low_line 1] [expr {$low_x + 0.2}] $island_y
plate_tap $low_x 4
rect m2 [expr {$high_x - 0.2}] [lindex $high_line 1] [expr {$high_x + 0.2}] $island_y
plate_tap $high_x 2
plate_tap $vb_x 3

# drain from its Metal4 bar to Ctune's top plate
set drain_x 88.0
rect via4 [expr {$drain_x - 0.44}] [expr {$drain_low + 0.06}] [expr {$drain_x + 0.44}] [expr {$drain_high - 0.06}]
rect m5 [expr {$drain_x - 0.5}] $drain_low [expr {$drain_x + 0.5}] $island_y
plate_tap $drain_x 5

# vss plates down to the ring
foreach x {-95 -80 -65 -40 -18 6 22 45 60 72} {
    rect m5 [expr {$x - 1.5}] [expr {$ring_north - 0.25}] [expr {$x + 1.5}] $mim_y
    via_stack 1 5 [expr {$x - 1.3}] [expr {$ring_north - 0.15}] [expr {$x + 1.3}] [expr {$ring_north + 0.15}]
}

# VDD_LNA
# The east XM2d block reaches Ctune's bottom plate on a Metal5 strip. A TopMetal2 rail over the
# gate lines joins the west block to that strip and runs on to the port.
set strip_x 97.0
set rail {4.0 6.0}
proc top_stack {x y} {
    via_stack 3 5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] 0.1
    square via5 $x $y 0.31
    square m6 $x $y 1.0
    square via6 $x $y 0.95
    square m7 $x $y 1.0
}
set block_y -0.35
top_stack [expr {-$strip_x + 17}] $block_y
rect m7 [expr {-$strip_x + 16}] $block_y [expr {-$strip_x + 18}] [lindex $rail 1]
rect m7 [expr {-$strip_x + 16}] [lindex $rail 0] $ring_x [lindex $rail 1]
via_stack 3 5 [expr {$strip_x - 0.6}] [expr {$block_y - 0.3}] [expr {$strip_x + 0.6}] [expr {$block_y + 0.3}] 0.1
rect m5 [expr {$strip_x - 1.0}] [expr {$block_y - 0.4}] [expr {$strip_x + 1.0}] $mim_y
set rail_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
square via5 $strip_x $rail_y 0.31
square m6 $strip_x $rail_y 1.0
square via6 $strip_x $rail_y 0.95
square m7 $strip_x $rail_y 1.0

# RC AND RQ
# Rc lies under Cvb beside the vb riser, and ibias comes up to it from its line.
set rc_y 7.35
set rc_x [expr {$vb_x + 2.6}]
device XRc 90 $rc_x $rc_y rhigh w 1 l 1.5 bar 0 guard 0 doports 0
rect m3 $vb_x [expr {$rc_y - 0.15}] [expr {$rc_x - 0.99}] [expr {$rc_y + 0.15}]
via_stack 2 3 [expr {$rc_x - 0.99}] $rc_y
set rc_ibias [expr {$rc_x + 0.99}]
rect m3 [expr {$rc_ibias - 0.2}] [lindex $ibias_line 1] [expr {$rc_ibias + 0.2}] $rc_y
via_stack 2 3 $rc_ibias $rc_y

# Rq beside Ctune, vdd_lna at its foot and drain at its head
set rq_x [expr {$column + 20.35 + 3.3}]
set rq_y [expr {$mim_y + 3.0}]
device XRq 0 $rq_x $rq_y rppd w 4 l 4.27 bar 0 guard 0 doports 0
set foot [expr {$rq_y - 2.375}]
set head [expr {$rq_y + 2.375}]
rect m5 [expr {$column + 19.0}] $mim_y [expr {$rq_x + 1.9}] [expr {$foot + 0.6}]
via_stack 2 5 [expr {$rq_x - 1.6}] [expr {$foot - 0.1}] [expr {$rq_x + 1.6}] [expr {$foot + 0.1}]
via_stack 2 5 [expr {$rq_x - 1.6}] [expr {$head - 0.1}] [expr {$rq_x + 1.6}] [expr {$head + 0.1}]
rect m5 [expr {$rq_x - 1.6}] [expr {$head - 0.5}] [expr {$rq_x + 1.6}] [expr {$head + 0.5}]
square via5 $rq_x $head 0.31
rect m6 [expr {$column + 19.0}] [expr {$head - 0.82}] $ring_x [expr {$head + 0.82}]

# drain between the top plates
rect m6 [expr {$column + 2.0}] [expr {$mim_y + 19.0}] [expr {$column + 6.0}] [expr {$cc_y + 1.5}]

# GAIN SWITCH
# A group of its own over Cvb, between Clow and Chigh, drawn in its own frame (at, srect, svia).
# The NMOS row is below, the PMOS row in one well above, and every net but vdd and vss runs on a
# Metal3 track between the rows. Each transmission gate has its NMOS strips in line with its
# PMOS's, so their Metal2 stubs run straight through.
set switch_x 0.0
set switch_y 46.0
proc at {dx dy} {list [expr {$::switch_x + $dx}] [expr {$::switch_y + $dy}]}
proc srect {layer x1 y1 x2 y2} {rect $layer {*}[at $x1 $y1] {*}[at $x2 $y2]}
proc svia {from to dx dy} {via_stack $from $to {*}[at $dx $dy]}

set n_y 2.6
set p_y 10.6
set mid_track 1.45
array set track {lg 4.8 lg_n 5.5 ibias 6.2 high 6.9 low 7.6}

# Metal2 from y_from to a net's track
proc stub {dx y_from net} {
    set y $::track($net)
    srect m2 [expr {$dx - 0.1}] $y_from [expr {$dx + 0.1}] [expr {$y + ($y > $y_from ? 0.2 : -0.2)}]
    svia 2 3 $dx $y
}

proc snmos {name dx w nf gate_side args} {
    set contacts [expr {$gate_side eq "south" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    device $name 0 {*}[at $dx $::n_y] sg13_lv_nmos w $w l 0.13 nf $nf m 1 {*}$contacts doports 0 {*}$args
}
proc spmos {name dx w nf gate_side args} {
    set contacts [expr {$gate_side eq "south" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    device $name 0 {*}[at $dx $::p_y] sg13_lv_pmos w $w l 0.13 nf $nf m 1 {*}$contacts doports 0 {*}$args
}

# inverter
snmos XMinvn 0 0.5 1 north viasrc 0 viadrn 100 viagate 0
spmos XMinvp 0 1 1 south viasrc 0 viadrn 100 viagate 0
srect m1 -0.13 [expr {$n_y + 0.295}] 0.9 [expr {$n_y + 0.455}]
svia 1 2 0.9 [expr {$n_y + 0.4}]
srect m1 -0.13 [expr {$p_y - 0.835}] 0.9 [expr {$p_y - 0.675}]
svia 1 2 0.9 [expr {$p_y - 0.755}]
srect m2 0.8 [expr {$n_y + 0.4}] 1.0 [expr {$p_y - 0.755}]
svia 2 3 0.9 $track(lg)
srect m2 -0.355 $n_y -0.155 $p_y
svia 2 3 -0.255 $track(lg_n)

# off devices, holding the off gate at mid
foreach {name dx net gate} {XMhoff 3.5 high lg XMdoff 15.0 low lg_n} {
    snmos $name $dx 1 1 north viasrc 0 viadrn 100 viagate 0
    stub [expr {$dx - 0.255}] [expr {$n_y + 0.3}] $net
    srect m1 [expr {$dx - 0.13}] [expr {$n_y + 0.545}] [expr {$dx + 0.9}] [expr {$n_y + 0.705}]
    svia 1 2 [expr {$dx + 0.9}] [expr {$n_y + 0.625}]
    stub [expr {$dx + 0.9}] [expr {$n_y + 0.625}] $gate
    srect m1 [expr {$dx + 0.125}] $mid_track [expr {$dx + 0.385}] [expr {$n_y - 0.2}]
    svia 1 3 [expr {$dx + 0.255}] $mid_track
}

# mid on Metal3, up from the replica's strap between Rc's two risers and along the group's south side
set mid_x [expr {$replica_x + 1.6}]
srect m3 [expr {$mid_x - $switch_x - 0.15}] [expr {$mid_track - 0.15}] 15.41 [expr {$mid_track + 0.15}]
rect m3 [expr {$mid_x - 0.15}] [expr {($strap_low + $strap_high) / 2.0}] [expr {$mid_x + 0.15}] \
    [expr {$switch_y + $mid_track}]

# The riser takes Metal2 over the replica's strap, so the cascode strap jumps it on Metal4.
set strap_y [expr {($strap_low + $strap_high) / 2.0}]
box values [expr {$replica_x - 1.4}] [expr {$strap_low - 0.1}] [expr {$mid_x + 0.5}] [expr {$strap_high + 0.1}]
erase m2
foreach x [list [expr {$replica_x - 1.8}] [expr {$mid_x + 0.8}]] {via_stack 2 4 $x $strap_y}
rect m4 [expr {$replica_x - 2.0}] [expr {$strap_low + 0.02}] [expr {$mid_x + 1.0}] [expr {$strap_high - 0.02}]
via_stack 1 3 $mid_x $strap_y

# transmission gates
foreach {n_name p_name dx net n_gate p_gate} {XMhn XMhp 7.0 high lg_n lg XMdn XMdp 12.0 low lg lg_n} {
    set n_dx [expr {$dx - 0.255}]
    snmos $n_name $n_dx 2 1 south viasrc 100 viadrn 100 viagate 100
    spmos $p_name $dx 2 2 north viasrc 100 viadrn 100 viagate 100 conn_gates 1
    srect m2 [expr {$dx - 0.61}] $n_y [expr {$dx - 0.41}] $p_y
    srect m2 [expr {$dx - 0.1}] $n_y [expr {$dx + 0.1}] $p_y
    svia 2 3 [expr {$dx - 0.51}] $track(ibias)
    svia 2 3 $dx $track($net)
    stub [expr {$dx + 0.51}] [expr {$p_y - 0.3}] ibias

    # NMOS gate from its south pad, PMOS gate from its north strap
    set riser [expr {$n_dx - 0.895}]
    srect m2 [expr {$riser - 0.15}] [expr {$n_y - 1.27}] [expr {$n_dx + 0.1}] [expr {$n_y - 0.98}]
    srect m2 [expr {$riser - 0.15}] [expr {$n_y - 1.27}] [expr {$riser + 0.15}] $n_y
    stub $riser $n_y $n_gate
    set riser [expr {$dx + 1.1}]
    srect m2 [expr {$dx - 0.61}] [expr {$p_y + 1.045}] [expr {$riser + 0.15}] [expr {$p_y + 1.4}]
    srect m2 [expr {$riser - 0.15}] $p_y [expr {$riser + 0.15}] [expr {$p_y + 1.4}]
    stub $riser $p_y $p_gate
}

# tracks
srect m3 0.7 [expr {$track(lg) - 0.15}] 11.3 [expr {$track(lg) + 0.15}]
srect m3 -0.455 [expr {$track(lg_n) - 0.15}] 16.1 [expr {$track(lg_n) + 0.15}]
srect m3 6.29 [expr {$track(ibias) - 0.15}] 12.71 [expr {$track(ibias) + 0.15}]
srect m3 3.045 [expr {$track(high) - 0.15}] 20.0 [expr {$track(high) + 0.15}]
srect m3 -3.5 [expr {$track(low) - 0.15}] 14.945 [expr {$track(low) + 0.15}]

# vss from XMinvn to the ring, and the ring to Cvb's bottom plate
srect m1 0.125 0.6 0.385 [expr {$n_y - 0.2}]
substrate_ring {*}[at -2.0 0.6] {*}[at 17.2 14.3]
foreach dx {5.0 16.0} {
    srect m5 [expr {$dx - 1.5}] -0.5 [expr {$dx + 1.5}] 0.9
    via_stack 1 5 {*}[at [expr {$dx - 1.3}] 0.45] {*}[at [expr {$dx + 1.3}] 0.75]
}

# vdd well and tap
srect nwell -1.3 [expr {$p_y - 1.4}] 13.6 13.4
srect nsd -1.0 12.4 13.3 13.0
srect nsc -0.8 12.55 13.1 12.85
srect m1 -1.0 12.45 13.3 12.95
srect m1 0.125 $p_y 0.385 12.7

# ports on the north edge, high and low to their top plates
set top_edge [expr {$mim_y + 52.84}]
svia 1 2 -0.6 12.7
srect m2 -0.8 12.7 -0.4 [expr {$top_edge - $switch_y}]
label_port vdd m2 {*}[at -0.8 [expr {$top_edge - $switch_y - 0.4}]] {*}[at -0.4 [expr {$top_edge - $switch_y}]]
svia 3 4 2.0 $track(lg)
srect m4 1.8 $track(lg) 2.2 [expr {$top_edge - $switch_y}]
label_port lg m4 {*}[at 1.8 [expr {$top_edge - $switch_y - 0.4}]] {*}[at 2.2 [expr {$top_edge - $switch_y}]]
set ibias_x [expr {$switch_x + 9.5}]
svia 3 4 9.5 $track(ibias)
rect m4 [expr {$ibias_x - 0.2}] $island_y [expr {$ibias_x + 0.2}] $top_edge
rect m3 [expr {$ibias_x - 0.2}] [lindex $ibias_line 1] [expr {$ibias_x + 0.2}] [expr {$island_y + 0.2}]
via_stack 3 4 $ibias_x $island_y
label_port ibias m4 [expr {$ibias_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$ibias_x + 0.2}] $top_edge
foreach {net dx tab_x1 tab_x2} {high 20.0 19.18 35.0 low -3.5 -9.5 -2.68} {
    set y $track($net)
    svia 3 5 $dx $y
    lassign [at $dx $y] x y
    square m5 $x $y 0.5
    square via5 $x $y 0.31
    rect m6 $tab_x1 [expr {$y - 0.82}] $tab_x2 [expr {$y + 0.82}]
}

# out from Cc's bottom plate
rect m5 [expr {$column + 26.0}] [expr {$cc_y + 12.0}] $ring_x [expr {$cc_y + 15.0}]

# SUBSTRATE TIES
# The core's ring runs just under M1's gate straps on its south side.
substrate_ring -$ring_x $ring_south $ring_x $ring_north
substrate_ring $replica_ring $ring_south $replica_ring_east 4.35

# PORTS
# g and source face the gate and source coils on the south edge. drain, vdd_lna and out face
# the load coil and the mixer on the east edge.
label_port g m3 -0.8 $south_edge 0.8 [expr {$south_edge + 0.4}]
label_port source m6 $slot_half $south_edge [expr {$slot_half + 3.0}] [expr {$south_edge + 1.64}]
label_port drain m6 [expr {$ring_x - 1.64}] [expr {$head - 0.82}] $ring_x [expr {$head + 0.82}]
label_port vdd_lna m7 [expr {$ring_x - 2.0}] [lindex $rail 0] $ring_x [lindex $rail 1]
label_port out m5 [expr {$ring_x - 1.0}] [expr {$cc_y + 12.0}] $ring_x [expr {$cc_y + 15.0}]
label_port vss m1 -[expr {$ring_x + 0.25}] 0.0 -[expr {$ring_x - 0.25}] 1.0

# INNER NETS
label_net cascode m2 -60.0 [expr {($strap_low + $strap_high) / 2.0}]
label_net mid m1 $replica_x [expr {($strap_low + $strap_high) / 2.0}]
label_net vb m3 $vb_x 5.0
label_net high m2 20.0 [expr {([lindex $high_line 0] + [lindex $high_line 1]) / 2.0}]
label_net low m4 -80.0 [expr {([lindex $low_line 0] + [lindex $low_line 1]) / 2.0}]
label_net lg_n m3 {*}[at 10.0 $track(lg_n)]

close_cell lna
