source [file join [file dirname [info script]] draw.tcl]

# PLAN (um)
# The four code-line MIMs stand in one row west of x = 0, each with its filter resistor and ports
# in a strip along its south edge. East of the row, the hold capacitor sits over the logic, which
# has its substrate ring, the tx_en filter on its east side and every port on the south edge.
set code_side 36.51
set hold_side 18.26
set tx_side 5.77
set mim_gap 0.3
set plate_margin 0.6     ;# bottom plate beyond the MIM on each side
set code_plate [expr {$code_side + 2 * $plate_margin}]
set hold_plate [expr {$hold_side + 2 * $plate_margin}]
set tx_plate [expr {$tx_side + 2 * $plate_margin}]
set south_edge -4.5
set line_y -3.0          ;# code-line resistors
set island_y -1.0        ;# Metal5 islands under the code MIMs
set tap_offset 30.0      ;# island from the west edge of its plate
set resistor_span 6.48   ;# between the contacts of a 6 um rhigh
set pmos_y 5.0
set nmos_y 1.0
set en_x 2.0
set tx_x 3.6
set hold_x 6.0

# Top plate tap: TopMetal1 from the plate's edge out to a Metal5 island, and TopVia1 down to it
proc plate_tap {x island plate_edge direction} {
    square m5 $x $island 0.5
    square via5 $x $island 0.31
    set inner [expr {$plate_edge + $direction * 1.5}]
    set outer [expr {$island - $direction * 0.82}]
    rect m6 [expr {$x - 0.82}] $outer [expr {$x + 0.82}] $inner
}

open_cell control

# CODE-LINE FILTERS
set row_west [expr {-4 * ($code_plate + $mim_gap)}]
for {set bit 0} {$bit < 4} {incr bit} {
    set west [expr {$row_west + $bit * ($code_plate + $mim_gap)}]
    mim XCm$bit [expr {$west + $code_plate / 2.0}] [expr {$code_plate / 2.0}] $code_side
    if {$bit < 3} {
        rect m5 [expr {$west + $code_plate}] 0 [expr {$west + $code_plate + $mim_gap}] $code_plate
    }

    set bank_x [expr {$west + $tap_offset}]
    set pin_x [expr {$bank_x - $resistor_span}]
    device XRm$bit 90 [expr {$bank_x - $resistor_span / 2.0}] $line_y rhigh w 0.5 l 6 bar 0 guard 0 doports 0

    # bank end up to the top plate, and down to its port
    via_stack 2 3 $bank_x $line_y
    rect m3 [expr {$bank_x - 0.2}] $south_edge [expr {$bank_x + 0.2}] $island_y
    via_stack 3 5 $bank_x $island_y
    plate_tap $bank_x $island_y 0 1
    label_port bank_m$bit m3 [expr {$bank_x - 0.2}] $south_edge [expr {$bank_x + 0.2}] [expr {$south_edge + 0.4}]

    # pin end down to its port
    rect m2 [expr {$pin_x - 0.15}] $south_edge [expr {$pin_x + 0.15}] $line_y
    label_port m$bit m2 [expr {$pin_x - 0.15}] $south_edge [expr {$pin_x + 0.15}] [expr {$south_edge + 0.4}]
}

# HOLD AND TX_EN CAPACITORS
# Both bottom plates join the row's on Metal5, so every MIM returns to vss through one plate.
set hold_south [expr {$code_plate - $hold_plate}]
mim XChold [expr {$hold_plate / 2.0}] [expr {$hold_south + $hold_plate / 2.0}] $hold_side
rect m5 -$mim_gap $hold_south 0 $code_plate

set tx_west [expr {$hold_plate - $tx_plate}]
set tx_north [expr {$hold_south - $mim_gap}]
set tx_south [expr {$tx_north - $tx_plate}]
mim XCtx [expr {$tx_west + $tx_plate / 2.0}] [expr {$tx_south + $tx_plate / 2.0}] $tx_side
rect m5 $tx_west $tx_north $hold_plate $hold_south

# LOGIC
# The NOR's PMOS pair and the hold PMOS share one well over the NMOS row. Each device is centred
# on its gate column; the generator offsets its active area from the requested centre, so the
# strips below are taken from its drawing (pmos_strip, nmos_strip).
set common {m 1 viasrc 0 viadrn 0 viagate 0 doports 0}
device XMnor_pa 0 $en_x $pmos_y sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1 {*}$common
device XMnor_pb 0 $tx_x $pmos_y sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1 {*}$common
device XMnor_na 0 $en_x $nmos_y sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 {*}$common
device XMnor_nb 0 $tx_x $nmos_y sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0 {*}$common
device XMhold_p 0 $hold_x $pmos_y sg13_lv_pmos w 2 l 0.26 nf 2 conn_gates 1 topc 0 botc 1 {*}$common
device XMhold_n 0 $hold_x $nmos_y sg13_lv_nmos w 0.5 l 0.26 nf 1 topc 1 botc 0 {*}$common
set pmos_strip [expr {$pmos_y + 0.03}]
set nmos_strip [expr {$nmos_y - 0.095}]
set short_pitch 0.255    ;# gate centre to strip centre at l = 0.13
set long_pitch 0.32      ;# the same at l = 0.26

# gate lines between the rows
foreach x [list $en_x $tx_x] {
    rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.545}] [expr {$x + 0.13}] [expr {$pmos_y - 0.36}]
}
rect m1 [expr {$hold_x - 0.13}] [expr {$nmos_y + 0.295}] [expr {$hold_x + 0.13}] [expr {$pmos_y - 1.11}]

# nor_x between the PMOS pair
rect m1 [expr {$en_x + $short_pitch - 0.13}] [expr {$pmos_strip - 0.18}] \
    [expr {$tx_x - $short_pitch + 0.13}] [expr {$pmos_strip + 0.18}]

# hold_n: the NMOS pair's shared drains, the upper PMOS's drain, and the hold gates
set join_y 2.9
set hold_n_x 4.6
set pb_drain [expr {$tx_x + $short_pitch}]
rect m1 [expr {$en_x + $short_pitch - 0.13}] [expr {$nmos_strip - 0.18}] \
    [expr {$tx_x - $short_pitch + 0.13}] [expr {$nmos_strip + 0.18}]
set nmos_join [expr {($en_x + $tx_x) / 2.0}]
via_stack 1 2 $nmos_join $nmos_strip
rect m2 [expr {$nmos_join - 0.15}] $nmos_strip [expr {$nmos_join + 0.15}] [expr {$join_y + 0.15}]
rect m1 [expr {$pb_drain - 0.13}] $pmos_strip [expr {$pb_drain + 0.13}] 5.85
via_stack 1 2 $pb_drain 5.85
rect m2 $pb_drain 5.7 [expr {$hold_n_x + 0.15}] 6.0
rect m2 [expr {$hold_n_x - 0.15}] [expr {$join_y - 0.15}] [expr {$hold_n_x + 0.15}] 6.0
rect m2 $nmos_join [expr {$join_y - 0.15}] $hold_x [expr {$join_y + 0.15}]
via_stack 1 2 $hold_x $join_y

# hold: both drains on a wide Metal3 strap, then Metal5 straight up to the capacitor. The PMOS
# drain takes a column of cuts along its whole strip.
set hold_n_drain [expr {$hold_x + $long_pitch}]
via_stack 1 3 [expr {$hold_x - 0.13}] [expr {$pmos_strip - 0.8}] [expr {$hold_x + 0.13}] [expr {$pmos_strip + 0.8}]
via_stack 1 3 $hold_n_drain $nmos_strip
rect m3 [expr {$hold_x - 0.2}] [expr {$nmos_strip - 0.2}] [expr {$hold_n_drain + 0.2}] [expr {$pmos_strip + 0.85}]
via_stack 3 5 [expr {$hold_x - 0.1}] 1.5 [expr {$hold_n_drain + 0.1}] 4.5 0.1
set hold_island [expr {$hold_south - 1.0}]
rect m5 [expr {$hold_x - 1.0}] 1.4 [expr {$hold_x + 1.0}] [expr {$hold_island + 0.5}]
plate_tap $hold_x $hold_island $hold_south 1

# HOLD PORT
# hold is labelled on the capacitor's TopMetal1 plate, the widest metal of the net.
set hold_top [expr {$hold_plate - 0.8}]
label_port hold m6 [expr {$hold_top - 2.0}] [expr {$hold_south + 8.0}] $hold_top [expr {$hold_south + 11.0}]

# vss: NMOS sources down to the ring
foreach x [list [expr {$en_x - $short_pitch}] [expr {$tx_x + $short_pitch}] [expr {$hold_x - $long_pitch}]] {
    rect m1 [expr {$x - 0.13}] -1.0 [expr {$x + 0.13}] $nmos_strip
}

# vdd: PMOS sources up to the rail over the well tie
set rail_low 6.8
set rail_high 7.5
foreach x [list [expr {$en_x - $short_pitch}] [expr {$hold_x - 0.64}] [expr {$hold_x + 0.64}]] {
    rect m1 [expr {$x - 0.13}] $pmos_strip [expr {$x + 0.13}] $rail_low
}
rect m1 [expr {$en_x - $short_pitch - 0.13}] $rail_low [expr {$hold_x + 0.9}] $rail_high
rect nsd [expr {$en_x - 0.2}] $rail_low [expr {$hold_x + 0.9}] $rail_high
rect nsc $en_x [expr {$rail_low + 0.15}] [expr {$hold_x + 0.7}] [expr {$rail_high - 0.15}]
rect nwell [expr {$en_x - 0.8}] 3.4 [expr {$hold_x + 1.5}] [expr {$rail_high + 0.4}]

# SUBSTRATE RING
set ring_west 0.4
set ring_east 8.4
set ring_north 9.0
substrate_ring $ring_west -1.0 $ring_east $ring_north

# The ring's west side carries vss up to the joined bottom plates.
via_stack 1 5 [expr {$ring_west - 0.2}] 0.5 [expr {$ring_west + 0.2}] [expr {$ring_north - 1.0}]
rect m5 -$mim_gap 0.45 [expr {$ring_west + 0.25}] [expr {$ring_north - 0.95}]

# TX_EN FILTER
# The resistor's north contact lies under the capacitor's island, and tx_filtered runs west on
# Metal3 to the NOR's gate line.
set tx_tap_x [expr {$tx_west + $tx_plate / 2.0}]
set tx_island [expr {$tx_south - 1.0}]
set tx_foot [expr {$tx_island - $resistor_span}]
device XRtx 0 $tx_tap_x [expr {$tx_island - $resistor_span / 2.0}] rhigh w 0.5 l 6 bar 0 guard 0 doports 0
via_stack 1 5 $tx_tap_x $tx_island
plate_tap $tx_tap_x $tx_island $tx_south 1
set gate_tap 3.9
via_stack 1 3 $tx_x $gate_tap
rect m3 [expr {$tx_x - 0.15}] $gate_tap [expr {$tx_x + 0.15}] [expr {$tx_island + 0.15}]
rect m3 [expr {$tx_x - 0.15}] [expr {$tx_island - 0.15}] $tx_tap_x [expr {$tx_island + 0.15}]

# PORTS
rect m2 [expr {$tx_tap_x - 0.15}] $south_edge [expr {$tx_tap_x + 0.15}] $tx_foot
label_port tx_en m2 [expr {$tx_tap_x - 0.15}] $south_edge [expr {$tx_tap_x + 0.15}] [expr {$south_edge + 0.4}]

via_stack 1 2 $en_x $gate_tap
rect m2 [expr {$en_x - 0.15}] $south_edge [expr {$en_x + 0.15}] $gate_tap
label_port en m2 [expr {$en_x - 0.15}] $south_edge [expr {$en_x + 0.15}] [expr {$south_edge + 0.4}]

set vdd_x 10.5
set vdd_y [expr {($rail_low + $rail_high) / 2.0}]
via_stack 1 2 [expr {$hold_x + 0.6}] $vdd_y
rect m2 [expr {$hold_x + 0.6}] [expr {$vdd_y - 0.15}] [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.15}]
rect m2 [expr {$vdd_x - 0.15}] $south_edge [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.15}]
label_port vdd m2 [expr {$vdd_x - 0.15}] $south_edge [expr {$vdd_x + 0.15}] [expr {$south_edge + 0.4}]

label_port vss m1 4.5 -1.25 5.5 -0.75

close_cell control
