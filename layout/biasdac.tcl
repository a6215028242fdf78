source [file join [file dirname [info script]] draw.tcl]

# PLAN (um)
# The NMOS cells stand upright, unit at the bottom, in 13 columns by 7 rows with the dummy ring
# outermost. Each active row carries thirteen Metal3 tracks across the unit gates, and each cell
# reaches them through Metal2 stubs of one length, so cells differ in their Via2 cuts only. The
# PMOS block lies east of the array, two columns of eight units mirrored about its centre line,
# and the logic stands west of the Metal2 spines that join the rows.
set cell_pitch 4.0
set row_pitch 26.4
set columns 13
set rows 7
set cascode_y 21.82
set switch_y 23.55
set drain_pad_y 23.99
set track_top 19.4
set track_pitch 0.8
set stub_bottom 9.6
set tracks {iref_on vdd vss sum b0 b1 b2 b3 b0_n b1_n b2_n b3_n gate}
set track_east 49.8
set spine_east -5.0
set ring {-3.5 -2.8 51.5 184.8}
set pmos_x 93.5           ;# centre line of the PMOS block
set column_offset 19.5
set pair_pitch 48.6
set first_pair 14.4
set ibias_y -1.0          ;# Metal4 straps
set vdd_y 176.0
set sum_y 179.0

proc track_y {net} {expr {$::track_top - [lsearch -exact $::tracks $net] * $::track_pitch}}
proc spine_x {net} {expr {$::spine_east - [lsearch -exact $::tracks $net] * $::track_pitch}}
proc column_x {column} {expr {$::cell_pitch * $column}}
proc row_y {row} {expr {$::row_pitch * $row}}

# ARRANGEMENT
# Sites pair up through the centre site (6, 3), which takes bit 0, so every group shares the
# array's centroid exactly. The 27 pairs are dealt out in proportion to each group's size along
# a serpentine through the south half, which spreads the reference cells over every row.
set half {}
for {set row 1} {$row <= 3} {incr row} {
    set order {}
    for {set column 1} {$column <= 11} {incr column} {
        if {$row == 3 && $column >= 6} continue
        lappend order $column
    }
    if {$row == 2} {set order [lreverse $order]}
    foreach column $order {lappend half [list $column $row]}
}
set slots {}
foreach {group count} {ref 8 fixed 12 3 4 2 2 1 1} {
    for {set index 0} {$index < $count} {incr index} {
        lappend slots [list [expr {($index + 0.5) * [llength $half] / double($count)}] $group]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind($column,$row) dummy
    }
}
foreach slot [lsort -real -index 0 $slots] site $half {
    lassign $site column row
    set kind($column,$row) [lindex $slot 1]
    set kind([expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}]) [lindex $slot 1]
}
set kind(6,3) 0

# Cell names follow the schematic, counted in the order that they are drawn.
set letters {a b c d e f g h}
array set used {ref 0 fixed 0 0 0 1 0 2 0 3 0}
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set column 1} {$column < $columns - 1} {incr column} {
        set group $kind($column,$row)
        switch -- $group {
            ref {set name($column,$row) Xref$used(ref)}
            fixed {set name($column,$row) Xfix$used(fixed)}
            0 {set name($column,$row) Xbit0}
            default {set name($column,$row) Xbit$group[lindex $letters $used($group)]}
        }
        incr used($group)
    }
}

for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set map {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend map [string map {dummy D ref R fixed F} $kind($column,$row)]
    }
    puts "biasdac row $row: $map"
}

# NMOS map, north row first (D dummy, R reference, F fixed, 0 to 3 the bits):
#   row 6: D D D D D D D D D D D D D
#   row 5: D 3 F R F 2 F R 3 F R F D
#   row 4: D R F 1 F R F 3 R F 2 F D
#   row 3: D R F 3 R F 0 F R 3 F R D
#   row 2: D F 2 F R 3 F R F 1 F R D
#   row 1: D F R F 3 R F 2 F R F 3 D
#   row 0: D D D D D D D D D D D D D

# PMOS columns, south unit first (D dummy, O output, G diode):
#   west: D O O G O O O D
#   east: D O O O G O O D
set roles(-1) {dummy out out diode out out out dummy}
set roles(1) {dummy out out out diode out out dummy}
foreach side {-1 1} column {west east} {
    puts "biasdac $column PMOS: [string map {dummy D out O diode G} $roles($side)]"
}

open_cell biasdac

# NMOS CELLS
proc cell_devices {name x y} {
    set common {m 1 viasrc 0 viadrn 0 viagate 0 doports 0}
    device ${name}_unit 90 $x [expr {$y + 10.34}] sg13_lv_nmos w 1 l 20 nf 1 {*}$common
    device ${name}_cascode 90 $x [expr {$y + $::cascode_y}] sg13_lv_nmos w 1 l 1 nf 1 {*}$common
    device ${name}_switch 90 [expr {$x - 0.8}] [expr {$y + $::switch_y}] sg13_lv_nmos w 0.5 l 0.5 nf 1 {*}$common
    device ${name}_dump 90 [expr {$x + 0.8}] [expr {$y + $::switch_y}] sg13_lv_nmos w 0.5 l 0.5 nf 1 {*}$common
}

# Unit source down to the row rail, unit drain up to the cascode, and the cascode drain (mid) to
# the switch and the dump. The gate bridges cross the channels, clear of every contact.
proc cell_wiring {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.55}] [expr {$x + 0.3}] [expr {$y + 0.28}]
    rect m1 [expr {$x - 0.3}] [expr {$y + 20.4}] [expr {$x + 0.3}] [expr {$y + 21.26}]
    rect m1 [expr {$x - 0.98}] [expr {$y + 22.48}] [expr {$x + 0.98}] [expr {$y + 22.74}]
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.62}] [expr {$y + 22.48}] [expr {$x + $side * 0.98}] [expr {$y + 23.24}]
    }

    # cascode gate down to iref_on
    set gate_y [expr {$y + $::cascode_y}]
    rect m1 [expr {$x - 0.8}] [expr {$gate_y - 0.15}] [expr {$x + 0.8}] [expr {$gate_y + 0.15}]
    via_stack 1 2 $x $gate_y
    rect m2 [expr {$x - 0.1}] [expr {$y + [track_y iref_on]}] [expr {$x + 0.1}] $gate_y

    # unit gate up to its track
    set gate_y [expr {$y + [track_y gate]}]
    rect m1 [expr {$x - 0.8}] [expr {$gate_y - 0.15}] [expr {$x + 0.8}] [expr {$gate_y + 0.15}]
    via_stack 1 3 $x $gate_y

    # switch and dump: gates on the outer stubs, drains on the inner ones. The inner gate contacts
    # stay unused and grow to the Metal1 minimum area.
    foreach side {-1 1} {
        set gate_x [expr {$x + $side * 1.6}]
        set drain_x [expr {$x + $side * 0.8}]
        rect m1 [expr {$x + $side * 1.19}] [expr {$y + $::switch_y - 0.23}] [expr {$gate_x + $side * 0.2}] [expr {$y + $::switch_y + 0.23}]
        rect m1 [expr {$x + $side * 0.25}] [expr {$y + $::switch_y - 0.35}] [expr {$x + $side * 0.41}] [expr {$y + $::switch_y + 0.35}]
        via_stack 1 2 $gate_x [expr {$y + $::switch_y}]
        via_stack 1 2 $drain_x [expr {$y + $::drain_pad_y}]
        rect m2 [expr {$gate_x - 0.1}] [expr {$y + $::stub_bottom}] [expr {$gate_x + 0.1}] [expr {$y + $::switch_y}]
        rect m2 [expr {$drain_x - 0.1}] [expr {$y + $::stub_bottom}] [expr {$drain_x + 0.1}] [expr {$y + $::drain_pad_y}]
    }
}

proc cell_taps {x y out enable enable_n} {
    via_stack 2 3 $x [expr {$y + [track_y iref_on]}]
    via_stack 2 3 [expr {$x - 0.8}] [expr {$y + [track_y $out]}]
    via_stack 2 3 [expr {$x + 0.8}] [expr {$y + [track_y vdd]}]
    via_stack 2 3 [expr {$x - 1.6}] [expr {$y + [track_y $enable]}]
    via_stack 2 3 [expr {$x + 1.6}] [expr {$y + [track_y $enable_n]}]
}

set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        set group $kind($column,$row)
        if {$group eq "dummy"} {
            # one Metal1 plate shorts every terminal to the row rail
            cell_devices XD[incr dummies] $x $y
            rect m1 [expr {$x - 1.45}] [expr {$y - 0.55}] [expr {$x + 1.45}] [expr {$y + 24.2}]
            continue
        }
        cell_devices $name($column,$row) $x $y
        cell_wiring $x $y
        switch -- $group {
            ref {cell_taps $x $y gate vdd vss}
            fixed {cell_taps $x $y sum vdd vss}
            default {cell_taps $x $y sum b$group b${group}_n}
        }
    }
}

# ROW RAILS AND TRACKS
# Every row rail lies on a substrate tie, which keeps each device well within the latch-up distance.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {[row_y $row] - 0.9}]
    set west [expr {$row == 0 ? -21.55 : [spine_x vss] - 0.3}]
    rect m1 $west [expr {$y - 0.35}] [expr {[lindex $ring 2] + 0.25}] [expr {$y + 0.35}]
    rect psd -2.3 [expr {$y - 0.3}] 50.3 [expr {$y + 0.3}]
    rect psc -2.1 [expr {$y - 0.1}] 50.1 [expr {$y + 0.1}]
    via_stack 1 2 [spine_x vss] $y
}
set track_west [expr {[spine_x gate] - 0.3}]
for {set row 1} {$row < $rows - 1} {incr row} {
    foreach net $tracks {
        set y [expr {[row_y $row] + [track_y $net]}]
        rect m3 $track_west [expr {$y - 0.15}] $track_east [expr {$y + 0.15}]
        via_stack 2 3 [spine_x $net] $y
    }
}
label_net gate m3 $track_east [expr {[row_y 3] + [track_y gate]}]
label_net iref_on m3 $track_east [expr {[row_y 3] + [track_y iref_on]}]

substrate_ring {*}$ring

# PMOS UNITS
# A unit is the top device (triode) over the bottom one, with mid on a Metal2 bar between them.
# Odd turns put the vdd bar north, so two units of a pair share one bar and its n-well tie.
proc pmos_unit {name column_x top_y turn side role} {
    set angle [expr {$turn > 0 ? 0 : 180}]
    set inner [expr {$::pmos_x + $side * 0.5}]
    set v [list apply {{top turn d} {expr {$top + $turn * $d}}} $top_y $turn]
    device ${name}_top $angle $column_x $top_y sg13_lv_pmos w 10 l 4 nf 8 m 1 \
        viasrc 100 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1 doports 0
    device ${name}_bottom $angle $column_x [{*}$v -10.9] sg13_lv_pmos w 10 l 1 nf 24 m 1 \
        viasrc 100 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 1 doports 0

    # top device sources up to the vdd bar, bottom device drains down to the out bar
    foreach dx {-17.52 -8.76 0 8.76 17.52} {
        set x [expr {$column_x + $dx}]
        rect m1 [expr {$x - 0.13}] [{*}$v 4.9] [expr {$x + 0.13}] [{*}$v 5.9]
    }
    for {set strip 0} {$strip <= 24} {incr strip 2} {
        set x [expr {$column_x - 16.56 + 1.38 * $strip}]
        rect m1 [expr {$x - 0.13}] [{*}$v -16.5] [expr {$x + 0.13}] [{*}$v -15.8]
    }
    rect m1 [expr {$column_x + $side * 16.7}] [{*}$v -17.2] $inner [{*}$v -16.4]

    # gates joined between the devices, mid on Metal2 over them
    rect m1 [expr {$column_x + $side * 17.52}] [{*}$v -5.79] $inner [{*}$v -5.11]
    rect m2 [expr {$column_x - 15.4}] [{*}$v -6.2] [expr {$column_x + 15.4}] [{*}$v -4.7]

    set tap [expr {$::pmos_x + $side * 0.9}]
    set ibias_x [expr {$column_x + $side * 9.0}]
    switch -- $role {
        dummy {
            via_stack 1 3 [expr {$column_x - 0.8}] [{*}$v -17.05] [expr {$column_x + 0.8}] [{*}$v -16.55]
            rect via2 [expr {$column_x - 0.8}] [{*}$v -5.8] [expr {$column_x + 0.8}] [{*}$v -5.1]
            rect via1 [expr {$column_x + 3.0}] [{*}$v -5.6] [expr {$column_x + 5.0}] [{*}$v -5.3]
        }
        out {
            via_stack 1 3 [expr {$ibias_x - 0.8}] [{*}$v -17.05] [expr {$ibias_x + 0.8}] [{*}$v -16.55]
            via_stack 1 3 $tap [{*}$v -5.45]
        }
        diode {
            via_stack 1 3 $tap [{*}$v -16.8]
            via_stack 1 3 $tap [{*}$v -5.45]
        }
    }
}

set outputs 0
set diodes 0
foreach side {-1 1} {
    set column_x [expr {$pmos_x + $side * $column_offset}]
    for {set unit 0} {$unit < 8} {incr unit} {
        set pair [expr {$unit / 2}]
        set low_top [expr {$first_pair + $pair * $pair_pitch}]
        set turn [expr {$unit % 2 ? -1 : 1}]
        set top_y [expr {$unit % 2 ? $low_top + 12.4 : $low_top}]
        set role [lindex $roles($side) $unit]
        switch -- $role {
            dummy {set unit_name XPD[incr pmos_dummies]}
            out {set unit_name Xout$outputs; incr outputs}
            diode {set unit_name Xdiode$diodes; incr diodes}
        }
        pmos_unit $unit_name $column_x $top_y $turn $side $role
    }

    # vdd bars with their n-well ties, and a further tie beyond each pair's out bars, since the far
    # side of a bottom device lies 22 um from the vdd bar, over the latch-up distance
    set ties {}
    for {set pair 0} {$pair < 4} {incr pair} {
        lappend ties [list [expr {$first_pair + $pair * $pair_pitch + 6.2}] 0.4]
    }
    for {set pair -1} {$pair < 4} {incr pair} {
        lappend ties [list [expr {$first_pair + $pair * $pair_pitch + 30.5}] 0.3]
    }
    foreach tie $ties {
        lassign $tie y half
        rect m1 [expr {$column_x - 17.6}] [expr {$y - $half}] [expr {$column_x + 17.6}] [expr {$y + $half}]
        rect nsd [expr {$column_x - 17.2}] [expr {$y - 0.3}] [expr {$column_x + 17.2}] [expr {$y + 0.3}]
        rect nsc [expr {$column_x - 17.0}] [expr {$y - 0.1}] [expr {$column_x + 17.0}] [expr {$y + 0.1}]
        via_stack 1 3 [expr {$column_x - 0.8}] [expr {$y - 0.25}] [expr {$column_x + 0.8}] [expr {$y + 0.25}]
    }
    set tie_low [expr {$first_pair - $pair_pitch + 30.5}]
    set tie_high [expr {$first_pair + 3 * $pair_pitch + 30.5}]

    # vdd and ibias spines on Metal3
    rect m3 [expr {$column_x - 1.0}] [expr {$tie_low - 0.3}] [expr {$column_x + 1.0}] [expr {$tie_high + 0.3}]
    via_stack 3 4 [expr {$column_x - 0.8}] [expr {$vdd_y - 0.6}] [expr {$column_x + 0.8}] [expr {$vdd_y + 0.6}]
    set ibias_x [expr {$column_x + $side * 9.0}]
    set ibias_top [expr {$first_pair + 3 * $pair_pitch - 16.4}]
    rect m3 [expr {$ibias_x - 1.0}] [expr {$ibias_y - 0.8}] [expr {$ibias_x + 1.0}] $ibias_top
    via_stack 3 4 [expr {$ibias_x - 0.8}] [expr {$ibias_y - 0.6}] [expr {$ibias_x + 0.8}] [expr {$ibias_y + 0.6}]
}
set pmos_east [expr {$pmos_x + 38.3}]
rect nwell [expr {$pmos_x - 38.3}] [expr {$tie_low - 0.7}] $pmos_east [expr {$tie_high + 0.7}]

# sum spine between the columns, from the lowest gate tap up to its strap
rect m3 [expr {$pmos_x - 1.3}] [expr {$first_pair + 12.4 + 5.0}] [expr {$pmos_x + 1.3}] [expr {$sum_y + 0.8}]
via_stack 3 4 [expr {$pmos_x - 0.8}] [expr {$sum_y - 0.6}] [expr {$pmos_x + 0.8}] [expr {$sum_y + 0.6}]
label_net sum m3 $pmos_x 100.0

# STRAPS
rect m4 -25.0 [expr {$vdd_y - 0.8}] $pmos_east [expr {$vdd_y + 0.8}]
rect m4 [expr {[spine_x sum] - 0.5}] [expr {$sum_y - 0.8}] [expr {$pmos_x + 1.3}] [expr {$sum_y + 0.8}]
rect m4 -22.64 [expr {$ibias_y - 0.8}] $pmos_east [expr {$ibias_y + 0.8}]

# LOGIC
set pmos_logic -24.0
set nmos_logic -22.0
set middle -23.0
set edge -30.0
proc inverter {name y} {
    set p $::pmos_logic
    set n $::nmos_logic
    device ${name}p 0 $p $y sg13_lv_pmos w 0.5 l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0
    device ${name}n 0 $n $y sg13_lv_nmos w 0.3 l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0

    # gates, output, and the unused lower gate contacts grown to the Metal1 minimum area
    rect m1 [expr {$p - 0.13}] [expr {$y + 0.39}] [expr {$n + 0.13}] [expr {$y + 0.55}]
    rect m1 [expr {$p + 0.125}] [expr {$y - 0.08}] [expr {$n - 0.125}] [expr {$y + 0.08}]
    rect m1 [expr {$p - 0.13}] [expr {$y - 0.75}] [expr {$p + 0.13}] [expr {$y - 0.39}]
    rect m1 [expr {$n - 0.13}] [expr {$y - 0.75}] [expr {$n + 0.13}] [expr {$y - 0.29}]

    # sources to the vdd and vss buses
    rect m1 [expr {$p - 0.75}] [expr {$y - 0.18}] [expr {$p - 0.125}] [expr {$y + 0.18}]
    rect m1 [expr {$n + 0.125}] [expr {$y - 0.08}] [expr {$n + 0.75}] [expr {$y + 0.08}]
}

# code inverters, each input from its port and each output to its spine on Metal3
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {3.0 + 2.4 * $bit}]
    inverter XMinv$bit $y
    via_stack 1 3 $middle [expr {$y + 0.65}]
    via_stack 1 3 $middle $y
    rect m3 $edge [expr {$y + 0.5}] [spine_x b$bit] [expr {$y + 0.8}]
    via_stack 2 3 [spine_x b$bit] [expr {$y + 0.65}]
    rect m3 $middle [expr {$y - 0.15}] [spine_x b${bit}_n] [expr {$y + 0.15}]
    via_stack 2 3 [spine_x b${bit}_n] $y
    label_port b$bit m3 [expr {$edge + 0.2}] [expr {$y + 0.65}]
    label_net b${bit}_n m3 [expr {$middle + 1.0}] $y
}

# enable: en_n on a Metal4 trunk up the middle, en_on over to XMsum_up
set en_y 12.6
set on_y 15.0
inverter XMen $en_y
inverter XMon $on_y
via_stack 1 3 $middle [expr {$en_y + 0.65}]
rect m3 $edge [expr {$en_y + 0.5}] $middle [expr {$en_y + 0.8}]
label_port en m3 [expr {$edge + 0.2}] [expr {$en_y + 0.65}]
via_stack 1 4 $middle $en_y
via_stack 1 4 $middle [expr {$on_y + 0.65}]
via_stack 1 3 $middle $on_y
set iref_y 31.0
set iref_x -27.0
rect m4 [expr {$middle - 0.2}] 1.1 [expr {$middle + 0.2}] [expr {$iref_y + 2.89}]
label_net en_n m4 $middle 10.0

set sum_up_y 18.6
set on_x -20.4
rect m3 $middle [expr {$on_y - 0.15}] $on_x [expr {$on_y + 0.15}]
rect m3 [expr {$on_x - 0.15}] $on_y [expr {$on_x + 0.15}] [expr {$sum_up_y - 0.9}]
rect m3 $pmos_logic [expr {$sum_up_y - 1.05}] $on_x [expr {$sum_up_y - 0.75}]
label_net en_on m3 $on_x 16.0

# power-down clamps, each unused gate contact grown to the Metal1 minimum area
device XMsum_up 0 $pmos_logic $sum_up_y sg13_lv_pmos w 1 l 0.5 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0
rect m1 [expr {$pmos_logic - 0.23}] [expr {$sum_up_y + 0.64}] [expr {$pmos_logic + 0.23}] [expr {$sum_up_y + 0.96}]
via_stack 1 3 $pmos_logic [expr {$sum_up_y - 0.9}]
rect m1 [expr {$pmos_logic - 0.75}] [expr {$sum_up_y - 0.43}] [expr {$pmos_logic - 0.31}] [expr {$sum_up_y + 0.43}]
via_stack 1 3 [expr {$pmos_logic + 0.44}] $sum_up_y
rect m3 [expr {$pmos_logic + 0.44}] [expr {$sum_up_y - 0.15}] [spine_x sum] [expr {$sum_up_y + 0.15}]
via_stack 2 3 [spine_x sum] $sum_up_y

set gate_down_y 22.0
device XMgate_down 0 $nmos_logic $gate_down_y sg13_lv_nmos w 1 l 0.5 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0
rect m1 [expr {$nmos_logic - 0.23}] [expr {$gate_down_y + 0.64}] [expr {$nmos_logic + 0.23}] [expr {$gate_down_y + 0.96}]
rect m1 [expr {$nmos_logic - 0.23}] [expr {$gate_down_y - 1.1}] [expr {$nmos_logic + 0.23}] [expr {$gate_down_y - 0.64}]
via_stack 1 4 $nmos_logic [expr {$gate_down_y - 1.1}]
rect m4 $middle [expr {$gate_down_y - 1.3}] $nmos_logic [expr {$gate_down_y - 0.9}]
rect m1 [expr {$nmos_logic + 0.31}] [expr {$gate_down_y - 0.43}] [expr {$nmos_logic + 0.75}] [expr {$gate_down_y + 0.43}]
via_stack 1 3 [expr {$nmos_logic - 0.44}] $gate_down_y
rect m3 [expr {$nmos_logic - 0.44}] [expr {$gate_down_y - 0.15}] [spine_x gate] [expr {$gate_down_y + 0.15}]
via_stack 2 3 [spine_x gate] $gate_down_y

set ibias_down_y 0.2
device XMibias_down 0 $nmos_logic $ibias_down_y sg13_lv_nmos w 1 l 0.5 nf 1 m 1 viasrc 0 viadrn 0 viagate 0 doports 0
rect m1 [expr {$nmos_logic - 0.23}] [expr {$ibias_down_y - 0.96}] [expr {$nmos_logic + 0.23}] [expr {$ibias_down_y - 0.64}]
rect m1 [expr {$nmos_logic - 0.23}] [expr {$ibias_down_y + 0.64}] [expr {$nmos_logic + 0.23}] [expr {$ibias_down_y + 1.1}]
via_stack 1 4 $nmos_logic [expr {$ibias_down_y + 1.1}]
rect m4 $middle [expr {$ibias_down_y + 0.9}] $nmos_logic [expr {$ibias_down_y + 1.3}]
rect m1 [expr {$nmos_logic + 0.31}] [expr {$ibias_down_y - 0.43}] [expr {$nmos_logic + 0.75}] [expr {$ibias_down_y + 0.43}]
via_stack 1 4 [expr {$nmos_logic - 0.44}] $ibias_down_y
rect m4 [expr {$nmos_logic - 0.64}] $ibias_y [expr {$nmos_logic - 0.24}] $ibias_down_y

# supply buses, the logic well and its tie, and vdd up to its strap on Metal5
rect m1 [expr {$pmos_logic - 0.75}] 2.0 [expr {$pmos_logic - 0.45}] 20.85
rect m1 [expr {$nmos_logic + 0.45}] -1.25 [expr {$nmos_logic + 0.75}] 34.0
rect nwell [expr {$pmos_logic - 1.3}] 2.0 [expr {$pmos_logic + 1.0}] 21.1
rect nsd -25.0 20.0 -24.2 20.8
rect nsc -24.8 20.2 -24.4 20.6
rect m1 -25.0 19.95 -24.2 20.85
via_stack 1 5 -24.6 20.4
rect m5 -24.8 20.4 -24.4 $vdd_y
via_stack 4 5 -24.6 $vdd_y

# REFERENCE INPUT
# XMiref sits in a well of its own, tied to iref. Its drains join under it and run east on
# Metal3 past the head of XR1 to the iref_on spine.
device XMiref 0 $iref_x $iref_y sg13_lv_pmos w 5 l 0.13 nf 2 m 1 viasrc 100 viadrn 0 viagate 0 \
    topc 1 botc 0 conn_gates 1 doports 0
rect nwell [expr {$iref_x - 1.5}] [expr {$iref_y - 2.95}] [expr {$iref_x + 1.5}] [expr {$iref_y + 4.55}]
foreach side {-1 1} {
    rect m1 [expr {$iref_x + $side * 0.38}] [expr {$iref_y - 3.0}] [expr {$iref_x + $side * 0.64}] [expr {$iref_y - 2.4}]
}
rect m1 [expr {$iref_x - 0.64}] [expr {$iref_y - 3.4}] [expr {$iref_x + 0.64}] [expr {$iref_y - 3.0}]
set iref_on_y [expr {$iref_y - 3.2}]
via_stack 1 3 $iref_x $iref_on_y
rect m3 $iref_x [expr {$iref_on_y - 0.15}] [spine_x iref_on] [expr {$iref_on_y + 0.15}]
via_stack 2 3 [spine_x iref_on] $iref_on_y

# source and well tie to the port
set tie_y [expr {$iref_y + 3.8}]
rect nsd [expr {$iref_x - 0.8}] [expr {$tie_y - 0.3}] [expr {$iref_x + 0.8}] [expr {$tie_y + 0.3}]
rect nsc [expr {$iref_x - 0.6}] [expr {$tie_y - 0.1}] [expr {$iref_x + 0.6}] [expr {$tie_y + 0.1}]
rect m1 [expr {$iref_x - 0.8}] [expr {$tie_y - 0.35}] [expr {$iref_x + 0.8}] [expr {$tie_y + 0.35}]
rect m2 [expr {$iref_x - 0.1}] [expr {$iref_y + 2.4}] [expr {$iref_x + 0.1}] $tie_y
via_stack 1 2 $iref_x $tie_y
rect m2 $edge [expr {$tie_y - 0.15}] $iref_x [expr {$tie_y + 0.15}]
label_port iref m2 [expr {$edge + 0.2}] $tie_y

# gate to the en_n trunk
set gate_y [expr {$iref_y + 2.69}]
rect m1 [expr {$iref_x + 0.3}] [expr {$gate_y - 0.08}] [expr {$iref_x + 1.2}] [expr {$gate_y + 0.08}]
via_stack 1 4 [expr {$iref_x + 1.2}] $gate_y
rect m4 [expr {$iref_x + 1.2}] [expr {$gate_y - 0.2}] $middle [expr {$gate_y + 0.2}]

# XR1, iref_on at its head and gate at its foot
set resistor_x -20.0
set resistor_y [expr {$iref_on_y - 3.99}]
device XR1 0 $resistor_x $resistor_y rhigh w 0.5 l 7.5 bar 0 guard 0 doports 0
via_stack 2 3 $resistor_x $iref_on_y
set foot [expr {$resistor_y - 3.99}]
via_stack 2 3 $resistor_x $foot
rect m3 $resistor_x [expr {$foot - 0.15}] [spine_x gate] [expr {$foot + 0.15}]
via_stack 2 3 [spine_x gate] $foot

# SPINES
# One Metal2 spine a track net, west of the ring, from its lowest tap to the top row.
set spine_top [expr {[row_y 5] + $track_top + 0.4}]
foreach net $tracks {
    set bottom [expr {[row_y 1] + [track_y $net] - 0.3}]
    set top $spine_top
    switch -glob -- $net {
        vss {set bottom -1.1}
        sum {set bottom [expr {$sum_up_y - 0.3}]; set top [expr {$sum_y + 0.2}]}
        vdd {set top [expr {$vdd_y + 0.2}]}
        gate {set bottom [expr {$foot - 0.3}]}
        iref_on {set bottom [expr {$iref_on_y - 0.3}]}
        b?_n {set bottom [expr {3.0 + 2.4 * [string index $net 1] - 0.3}]}
        b? {set bottom [expr {3.65 + 2.4 * [string index $net 1] - 0.3}]}
    }
    set x [spine_x $net]
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}
via_stack 2 4 [spine_x vdd] $vdd_y
via_stack 2 4 [spine_x sum] $sum_y

# PORTS
label_port vdd m4 [expr {$pmos_east - 0.5}] $vdd_y
label_port ibias m4 [expr {$pmos_east - 0.5}] $ibias_y
label_port vss m1 [lindex $ring 2] 90.0

close_cell biasdac ", [expr {$columns - 2}] by [expr {$rows - 2}] NMOS cells, [expr {$outputs + $diodes}] PMOS units"
