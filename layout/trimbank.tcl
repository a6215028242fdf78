source [file join [file dirname [info script]] draw.tcl]

# PLAN (um)
# Unit columns sit at x = pitch * (column + 1), with the west dummy column on x = 0. The two
# unit rows meet on y = 0, where the gate lines and the rf bus run.
set fixed_units 1       ;# units tied straight to vss
set pitch 6.2           ;# Metal5 plate of 5.6 and the 0.6 space of the generator's arrays
set plate 2.8           ;# half side of a bottom plate
set mim 2.2             ;# half side of the MIM
set top 2.0             ;# half side of the TopMetal1 top plate
set split 1.45          ;# half the space between the two unit rows, room for three rows of Via4 a side
set switch_y -1.0       ;# switch centre below its plate centre
set resistor_x 1.2
set resistor_foot 1.3   ;# lower contact of the bias resistor, clear of the outer rail
set gate_pitch 0.6      ;# m0..m3 lines on Metal3, centred on y = 0
set bus_start 56.85     ;# first bias line, north and south
set west_margin 5.5     ;# from the west dummy column to the first bias riser

set row_y [expr {$split + $plate}]
set outer_y [expr {$row_y + $pitch}]

# Local plate coordinates of a north-row unit. A south-row unit is the same drawing turned by
# 180 degrees about its own plate centre.
proc local {x y} {
    lassign $::tile cx cy turn
    list [expr {$cx + $turn * $x}] [expr {$cy + $turn * $y}]
}

proc tile_rect {layer x1 y1 x2 y2} {
    rect $layer {*}[local $x1 $y1] {*}[local $x2 $y2]
}

# ARRANGEMENT
# Pairs sit on opposite corners of the array (north row at column c, south row at the mirrored
# column), so every bit and the fixed part share the array's centroid. Bit 0 has one unit,
# which takes the middle column (the west one of two) with a fixed unit as its partner on the
# mirrored column. An even fixed count leaves a spare slot, which becomes a dummy at the east
# end of the south row.
set units [expr {15 + $fixed_units}]
set columns [expr {($units + 1) / 2}]
set centre [expr {($columns - 1) / 2}]
set groups [list 3 4 2 2 1 1 fixed [expr {($fixed_units - 1) / 2}]]
set free {}
for {set column 0} {$column < $columns} {incr column} {lappend free $column}
set free [lsearch -all -inline -not -exact $free $centre]
set kind(north,$centre) 0
set kind(south,[expr {$columns - 1 - $centre}]) fixed
if {$fixed_units % 2 == 0} {
    set free [lsearch -all -inline -not -exact $free 0]
    set kind(north,0) fixed
    set kind(south,[expr {$columns - 1}]) dummy
}

# Spread each group over the free columns in proportion to its size.
set slots {}
foreach {group count} $groups {
    for {set index 0} {$index < $count} {incr index} {
        lappend slots [list [expr {($index + 0.5) * [llength $free] / double($count)}] $group]
    }
}
foreach slot [lsort -real -index 0 $slots] column $free {
    set group [lindex $slot 1]
    set kind(north,$column) $group
    set kind(south,[expr {$columns - 1 - $column}]) $group
}

# Unit names follow the schematic: bit k counts its units in the order that they are drawn.
array set used {0 0 1 0 2 0 3 0}
foreach row {north south} {
    for {set column 0} {$column < $columns} {incr column} {
        set group $kind($row,$column)
        if {$group in {0 1 2 3}} {
            set name($row,$column) ${group}_$used($group)
            incr used($group)
        }
    }
}

foreach row {north south} {
    set map {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend map [string index $kind($row,$column) 0]
    }
    puts "trimbank $row row: $map"
}

open_cell trimbank

proc column_x {column} {expr {$::pitch * ($column + 1)}}
set east_column [column_x $columns]
set line_y {}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend line_y [expr {($bit - 1.5) * $gate_pitch}]
}

# CAPACITOR ARRAY
# The outer ring of units are dummies with both plates on vss, which LVS drops as shorted.
set ring {}
for {set column -1} {$column <= $columns} {incr column} {
    lappend ring [list $column -$outer_y] [list $column $outer_y]
}
foreach y [list -$row_y $row_y] {
    lappend ring [list -1 $y] [list $columns $y]
}
set cells 0
foreach position $ring {
    lassign $position column y
    mim XCdummy[incr cells] [column_x $column] $y 4.4
}
foreach row {north south} y [list $row_y -$row_y] {
    for {set column 0} {$column < $columns} {incr column} {
        set group $kind($row,$column)
        if {$group eq "fixed"} {
            set instance XCfix[expr {[incr fixed_drawn] - 1}]
        } elseif {$group eq "dummy"} {
            set instance XCdummy[incr cells]
        } else {
            set instance XC$name($row,$column)
        }
        mim $instance [column_x $column] $y 4.4
    }
}

# DUMMY RING STRAPS
# Neighbouring dummies share straps on Metal5 and TopMetal1 across their gaps.
proc strap {x1 y1 x2 y2} {
    foreach layer {m5 m6} {
        if {$x1 == $x2} {
            rect $layer [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
        } else {
            rect $layer $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 1.0}]
        }
    }
}

set west 0.0
foreach y [list -$outer_y $outer_y] {
    strap $west $y $east_column $y
}
foreach x [list $west $east_column] {
    strap $x -$outer_y $x $outer_y
}
if {$fixed_units % 2 == 0} {
    strap [column_x [expr {$columns - 1}]] -$row_y $east_column -$row_y
}

# The TopMetal1 ring reaches Metal5 through TopVia1 outside the corner dummies, clear of the
# MIM contact by more than Magic's 1.17.
foreach x [list $west $east_column] side {-1 1} {
    foreach y [list -$outer_y $outer_y] {
        set inner [expr {$x + $side * $plate}]
        set outer [expr {$x + $side * ($plate + 2.1)}]
        set via [expr {$x + $side * ($plate + 1.4)}]
        rect m5 $inner [expr {$y - 1.0}] $outer [expr {$y + 1.0}]
        rect m6 [expr {$x + $side * $top}] [expr {$y - 1.0}] $outer [expr {$y + 1.0}]
        square via5 $via $y 0.31
    }
}

# RF BUS
# Each column's two top plates join on a 4 um TopMetal1 strap across the middle, and four cuts of
# TopVia2 lift them to one 4 um TopMetal2 bus on y = 0, the metal farthest from the substrate. At
# code 15 every unit's current shares this bus and the vss return, so their resistance counts
# 16 times over in the bank's Q.
set rf_columns {}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    if {$kind(south,$column) eq "dummy"} {
        rect m6 [column_x [expr {$column - 1}]] [expr {$row_y - 1.0}] $x [expr {$row_y + 1.0}]
        continue
    }
    rect m6 [expr {$x - 2.0}] -$row_y [expr {$x + 2.0}] $row_y
    square via6 $x 0 1.95
    lappend rf_columns $x
}
set rf_end [expr {$east_column + $plate + 4.0}]
rect m7 [expr {[lindex $rf_columns 0] - 2.0}] -2.0 $rf_end 2.0

# GATE LINES
set gate_west [expr {-$west_margin - 11.0}]
foreach y $line_y {
    rect m3 $gate_west [expr {$y - 0.15}] [expr {$east_column + 1.0}] [expr {$y + 0.15}]
}

# UNIT TILES
# Every unit row carries two vss rails on Metal1 along its switches.
set rail_west [expr {$gate_west - 2.0}]
set rail_east [expr {$east_column + $plate + 3.0}]
foreach turn {1 -1} {
    foreach {low high} [list [expr {$switch_y - 1.6}] [expr {$switch_y - 1.1}] \
            [expr {$switch_y + 1.1}] [expr {$switch_y + 1.6}]] {
        set y1 [expr {$turn * ($row_y + $low)}]
        set y2 [expr {$turn * ($row_y + $high)}]
        rect m1 $rail_west $y1 $rail_east $y2
    }
}

# The two inner rails merge over a substrate tie that runs between the rows, which keeps every
# switch well within the latch-up distance of a tie.
set array_west [expr {-$plate}]
set array_east [expr {$east_column + $plate}]
set inner_rail [expr {$row_y + $switch_y - 1.1}]
rect m1 $array_west -$inner_rail $array_east $inner_rail
rect psd $array_west -0.3 $array_east 0.3
rect psc [expr {$array_west + 0.2}] -0.1 [expr {$array_east - 0.2}] 0.1

# PLATE PATH
# The bottom plate reaches the drain through plates on Metal2 to Metal4 under it, and a Metal5 tab
# carries it into the middle gap for its Via4, since Magic keeps Via4 0.81 from a MIM. At the
# kit's typical 9 Ohm a cut for Via1 to Via4 and 17 Ohm a contact (Magic technology file of the
# kit, extract section, style ngspice) a unit counts 39 cuts of Via4 (0.23 Ohm), 40 of Via3
# (0.23), 33 of Via2 (0.27), 22 of Via1 (0.41) and 28 drain contacts (0.61). The R+C extraction
# gives 1.90 Ohm from plate to drain.
# Metal2 stays a strip over the drain, because a full plate on Metal2 over the vss rails put
# about 1 fF more on every midpoint.
proc plate_stack {} {
    set gap [expr {-$::row_y + 0.13}]
    set low [expr {$::switch_y - 0.9}]
    set high [expr {$::switch_y + 0.9}]
    tile_rect m5 -2.8 $gap 2.8 -$::plate
    tile_rect via4 -2.69 [expr {$gap + 0.06}] 2.69 [expr {-$::mim - 0.82}]
    tile_rect m4 -2.75 $gap 2.75 $high
    tile_rect via3 -2.3 [expr {$low + 0.06}] 2.3 [expr {$high - 0.06}]
    tile_rect m3 -2.36 $low 2.36 $high
    tile_rect via2 -2.3 [expr {$::switch_y - 0.51}] 2.3 [expr {$::switch_y + 0.51}]
    tile_rect m2 -2.36 [expr {$::switch_y - 0.56}] 2.36 [expr {$::switch_y + 0.56}]
}

# Where a row has no switch, its two rails join across the tile.
proc grounded_plate {} {
    plate_stack
    tile_rect m1 -2.9 [expr {$::switch_y - 1.6}] 2.9 [expr {$::switch_y + 1.6}]
    tile_rect via1 -2.3 [expr {$::switch_y - 1.54}] 2.3 [expr {$::switch_y + 1.54}]
    tile_rect m2 -2.36 [expr {$::switch_y - 1.6}] 2.36 [expr {$::switch_y + 1.6}]
}

foreach row {north south} turn {1 -1} {
    for {set column -1} {$column <= $columns} {incr column} {
        set tile [list [column_x $column] [expr {$turn * $row_y}] $turn]
        if {$column < 0 || $column == $columns} {
            grounded_plate
            continue
        }
        set group $kind($row,$column)
        if {$group ni {0 1 2 3}} {
            grounded_plate
            continue
        }
        set unit $name($row,$column)
        plate_stack
        square m5 {*}[local 0 0] 0.5
        label_net mid$unit m5 {*}[local 0 0]

        # switch: fingers along x, drain in the middle, two contact columns on every strip
        device XM$unit [expr {$turn > 0 ? 90 : 270}] {*}[local 0 $switch_y] sg13_lv_nmos \
            w 5 l 0.13 nf 2 m 1 viasrc 0 viadrn 0 viagate 100 conn_gates 1 ccols 2 doports 0

        # Via1 is drawn over the drain by hand, because the generator fits only one column of it
        # on a two-column contact.
        tile_rect m1 -2.43 [expr {$switch_y - 0.32}] 2.43 [expr {$switch_y + 0.32}]
        tile_rect via1 -2.3 [expr {$switch_y - 0.305}] 2.3 [expr {$switch_y + 0.305}]

        # gate riser down to its line
        set line [lindex $line_y $group]
        lassign [local -2.72 $switch_y] riser_x riser_y
        set riser_top [expr {$riser_y - $turn * 0.4}]
        rect m2 [expr {$riser_x - 0.1}] $line [expr {$riser_x + 0.1}] $riser_top
        square m2 $riser_x $line 0.2
        square via2 $riser_x $line 0.13

        # bias resistor, its foot joined to the drain strip
        set foot [expr {$resistor_foot + 25.24}]
        device XR$unit [expr {$turn > 0 ? 0 : 180}] {*}[local $resistor_x $foot] rhigh \
            w 0.5 l 50 bar 0 guard 0 doports 0
        tile_rect m2 [expr {$resistor_x - 0.15}] $switch_y [expr {$resistor_x + 0.15}] $resistor_foot

        # bias end up to its line
        set head [lindex [local $resistor_x [expr {$resistor_foot + 50.48}]] 1]
        set bus [expr {$turn * ($bus_start + $group * $gate_pitch)}]
        lassign [local $resistor_x 0] x
        rect m2 [expr {$x - 0.1}] $head [expr {$x + 0.1}] $bus
        square m2 $x $bus 0.2
        square via2 $x $bus 0.13
        lappend bus_x $x
    }
}

# BIAS LINES
set bus_east [expr {[tcl::mathfunc::max {*}$bus_x] + 0.2}]
set riser_x {}
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {-$west_margin - 0.5 - $bit * $gate_pitch}]
    lappend riser_x $x
    foreach turn {1 -1} {
        set y [expr {$turn * ($bus_start + $bit * $gate_pitch)}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.15}] $bus_east [expr {$y + 0.15}]
        square via2 $x $y 0.13
        square m2 $x $y 0.2
    }
    rect m2 [expr {$x - 0.15}] -[expr {$bus_start + $bit * $gate_pitch}] \
        [expr {$x + 0.15}] [expr {$bus_start + $bit * $gate_pitch}]
    label_net bias$bit m2 $x 20
}

# INVERTERS
# Each bit's complement drives its bias line. The PMOS source is the half-supply node, so an
# off switch rests at half of vdd.
set pmos_x [expr {-$west_margin - 5.5}]
set nmos_x [expr {$pmos_x + 2.0}]
set inverter_y 6.45
set inverter_pitch 2.4
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {$inverter_y + $bit * $inverter_pitch}]
    device XMp$bit 0 $pmos_x $y sg13_lv_pmos w 0.5 l 0.26 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0
    device XMn$bit 0 $nmos_x $y sg13_lv_nmos w 0.5 l 0.26 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0

    # gates and output; the unused lower gate contacts grow to the Metal1 minimum area
    foreach x [list $pmos_x $nmos_x] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.75}] [expr {$x + 0.13}] [expr {$y - 0.39}]
    }
    # The gate bar sits 30 nm above the contacts' lower edge: the drain strip below is wider than
    # 0.3 um for 1.62 um, and the two stay 0.24 um apart, 0.22 um at the via's pad.
    rect m1 [expr {$pmos_x - 0.13}] [expr {$y + 0.42}] [expr {$nmos_x + 0.13}] [expr {$y + 0.58}]
    rect m1 [expr {$pmos_x + 0.19}] [expr {$y - 0.18}] [expr {$nmos_x - 0.19}] [expr {$y + 0.18}]
    set middle [expr {($pmos_x + $nmos_x) / 2.0}]
    via_stack 1 2 $middle [expr {$y + 0.65}]
    via_stack 1 3 $middle $y

    # output east to its bias riser
    set x [lindex $riser_x $bit]
    rect m3 $middle [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    square m3 $x $y 0.2
    square via2 $x $y 0.13

    # sources: half on the west, vss on the east
    rect m1 [expr {$pmos_x - 0.75}] [expr {$y - 0.18}] [expr {$pmos_x - 0.19}] [expr {$y + 0.18}]
    rect m1 [expr {$nmos_x + 0.19}] [expr {$y - 0.18}] [expr {$nmos_x + 0.75}] [expr {$y + 0.18}]
}
set last_y [expr {$inverter_y + 3 * $inverter_pitch}]
rect m1 [expr {$pmos_x - 0.75}] [expr {$inverter_y - 1.0}] [expr {$pmos_x - 0.45}] [expr {$last_y + 0.18}]
rect m1 [expr {$nmos_x + 0.45}] [expr {$row_y + $switch_y + 1.35}] [expr {$nmos_x + 0.75}] [expr {$last_y + 0.18}]

# one well for the four PMOS, tied to vdd at its north end
set well_top [expr {$last_y + 2.6}]
rect nwell [expr {$pmos_x - 1.3}] [expr {$inverter_y - 0.9}] [expr {$pmos_x + 0.8}] $well_top
set tap_y [expr {$last_y + 1.6}]
rect nsd [expr {$pmos_x - 0.8}] [expr {$tap_y - 0.5}] [expr {$pmos_x + 0.3}] [expr {$tap_y + 0.5}]
rect nsc [expr {$pmos_x - 0.6}] [expr {$tap_y - 0.3}] [expr {$pmos_x + 0.1}] [expr {$tap_y + 0.3}]
around m1 0.06 [expr {$pmos_x - 0.6}] [expr {$tap_y - 0.3}] [expr {$pmos_x + 0.1}] [expr {$tap_y + 0.3}]
via_stack 1 3 [expr {$pmos_x - 0.25}] $tap_y

# gate inputs from the m lines, stepping west so that no input crosses another
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$pmos_x - 2.0 - $bit * $gate_pitch}]
    set from [lindex $line_y $bit]
    set to [expr {$inverter_y + $bit * $inverter_pitch + 0.65}]
    via_stack 2 3 $x $from
    rect m2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
    rect m2 $x [expr {$to - 0.15}] [expr {($pmos_x + $nmos_x) / 2.0}] [expr {$to + 0.15}]
}

# HALF-SUPPLY DIVIDER AND HOLD
set half_x [expr {$pmos_x - 6.4}]
set top_x [expr {$half_x + 0.8}]
set bottom_x [expr {$half_x - 0.8}]
set foot 5.5
device XRtop 0 $top_x [expr {-$foot + 30.24}] rhigh w 0.5 l 60 bar 0 guard 0 doports 0
device XRbottom 0 $bottom_x [expr {$foot - 30.24}] rhigh w 0.5 l 60 bar 0 guard 0 doports 0
rect m2 $top_x [expr {-$foot - 0.15}] $half_x [expr {-$foot + 0.15}]
rect m2 $bottom_x [expr {$foot - 0.15}] $half_x [expr {$foot + 0.15}]

# half from the PMOS sources over to the divider
set half_y [expr {$inverter_y - 1.0}]
rect m1 $half_x [expr {$half_y - 0.15}] [expr {$pmos_x - 0.45}] [expr {$half_y + 0.15}]
via_stack 1 2 $half_x $half_y

# 1 pF hold capacitor over the corner of the north resistor field, its plate on the dummy ring
set hold_x [expr {$half_x + 15.9}]
set hold_y [expr {$outer_y + $plate + 15.5}]
mim XChalf $hold_x $hold_y 25.82
set hold_plate [expr {25.82 / 2 + 0.6}]
rect m5 [expr {$hold_x + 2.0}] [expr {$outer_y}] [expr {$hold_x + 6.0}] [expr {$hold_y - $hold_plate}]

# its top plate over to a Metal5 island and down to the half line
set hold_top [expr {25.82 / 2 - 0.2}]
set island_x $half_x
rect m6 [expr {$island_x - 1.0}] [expr {$hold_y - 1.0}] [expr {$hold_x - $hold_top}] [expr {$hold_y + 1.0}]
rect m5 [expr {$island_x - 0.6}] [expr {$hold_y - 0.6}] [expr {$island_x + 0.6}] [expr {$hold_y + 1.0}]
square via5 $island_x [expr {$hold_y + 0.3}] 0.31
via_stack 2 5 $island_x [expr {$hold_y - 0.3}]
rect m2 [expr {$half_x - 0.15}] -$foot [expr {$half_x + 0.15}] $hold_y
label_net half m2 $half_x 0

# SUBSTRATE RING
set ring_west [expr {$bottom_x - 2.0}]
set ring_east [expr {$east_column + $plate + 2.6}]
set ring_y [expr {$bus_start + 3 * $gate_pitch + 1.6}]
substrate_ring $ring_west -$ring_y $ring_east $ring_y

# vss at the divider foot
set bottom_head [expr {$foot - 60.48}]
square m2 $bottom_x $bottom_head 0.2
rect m1 [expr {$bottom_x - 0.23}] -$ring_y [expr {$bottom_x + 0.23}] $bottom_head

# vdd: divider head and the well tap
set top_head [expr {-$foot + 60.48}]
set vdd_x [expr {$top_x + 0.8}]
via_stack 2 3 $top_x $top_head
rect m3 $top_x [expr {$top_head - 0.15}] $vdd_x [expr {$top_head + 0.15}]
rect m3 [expr {$vdd_x - 0.15}] $tap_y [expr {$vdd_x + 0.15}] $top_head
rect m3 $vdd_x [expr {$tap_y - 0.15}] [expr {$pmos_x - 0.25}] [expr {$tap_y + 0.15}]

# PORTS
set edge [expr {$ring_west - 0.8}]
rect m2 $edge [expr {$top_head - 0.15}] $top_x [expr {$top_head + 0.15}]
label_port vdd m2 [expr {$edge + 0.2}] $top_head
foreach y $line_y bit {0 1 2 3} {
    rect m3 $edge [expr {$y - 0.15}] $gate_west [expr {$y + 0.15}]
    label_port m$bit m3 [expr {$edge + 0.2}] $y
}
label_port rf m7 [expr {$rf_end - 1.0}] 0

# vss is labelled on the substrate band beside rf, where the bank's return current leaves and
# where the pad's ground is to join it.
label_port vss m1 [expr {$array_east - 0.5}] [expr {$inner_rail - 0.3}]

close_cell trimbank ", $columns columns, $fixed_units fixed units"
