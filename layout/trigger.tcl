source [file join [file dirname [info script]] draw.tcl]

# PLAN (um, clamp site centred on the origin)
set site 3.0           ;# half side of the empty clamp site
set finger 5.8         ;# site centre to gate centre
set width 10           ;# gate width of one finger
set source_band 1.0    ;# inner vss ring
set drain_band 0.8     ;# outer g ring on Metal2
set ring 7.8           ;# ptap ring centre line, north, east and south
set ring_west -9.3
set resistor_x -8.2
set bridge 1.0         ;# half width of each Metal3 vss bridge
set cut_pitch 0.34     ;# Cont size plus spacing

# Magic centres contact cuts in each contact area, so a drain contact one cut pitch shorter
# than the source contact sits half a pitch off it. This is the generator's own drain code
# with that change.
proc staggered_drain {parameters} {
    dict with parameters {}
    set cdw [expr {$cdw - $::cut_pitch}]
    pushbox
    box move $dside [expr {$l / 2.0}]um
    box move $dside ${gate_to_diffcont}um
    pushbox
    box grow $dside [expr {$via_size / 2.0}]um
    box grow $sside [expr {$via_size / 2.0}]um
    box grow n [expr {($cdw - 0.01) / 2.0}]um
    box grow s [expr {($cdw - 0.01) / 2.0}]um
    sg13g2::via1_draw horz 2
    popbox
    set extents [sg13g2::draw_contact $sdcontact_size $cdw $diff_surround \
        $metal_surround $contact_size $diff_type $diff_contact_type m1 horz]
    popbox
    return $extents
}

open_cell trigger

# FINGERS
# Unrotated, the generator puts the drain west, so each finger is turned to face its drain
# outward and its source toward the clamp site.
set index 0
foreach {angle x y} [list 0 -$finger 0  90 0 $finger  180 $finger 0  270 0 -$finger] {
    incr index
    device XM$index $angle $x $y sg13_lv_nmos w $width l 0.13 nf 1 m 1 \
        viasrc 0 viagate 0 doports 0 drain_proc staggered_drain
}

# GATE RESISTOR
device XRgate 0 $resistor_x 0 rhigh w 0.5 l 10 bar 0 guard 0 doports 0

# SOURCE RING
set outer [expr {$finger - 0.125}]
set inner [expr {$outer - $source_band}]
set corner [expr {$finger - 0.33}]    ;# clears the gate contacts by 0.2
set strip [expr {$width / 2.0 - 0.07}]
if {$inner <= $site} {error "source ring reaches into the clamp site"}
foreach sign {-1 1} {
    rect m1 [expr {$sign * $outer}] -$strip [expr {$sign * $inner}] $strip
    rect m1 -$strip [expr {$sign * $outer}] $strip [expr {$sign * $inner}]
    foreach other {-1 1} {
        rect m1 [expr {$sign * $corner}] [expr {$other * $corner}] \
            [expr {$sign * $inner}] [expr {$other * $inner}]
    }
}

# GATE CORNERS
# Each finger's poly joins its two ends, so the four corners close the gate into one loop.
set leg_outer [expr {$finger + 0.1}]
set leg_inner [expr {$finger - 0.1}]
set pad 5.14    ;# gate contact, from the finger centre
foreach sx {-1 1} {
    foreach sy {-1 1} {
        rect m1 [expr {$sx * $leg_inner}] [expr {$sy * $pad}] \
            [expr {$sx * $leg_outer}] [expr {$sy * $leg_outer}]
        rect m1 [expr {$sx * $pad}] [expr {$sy * $leg_inner}] \
            [expr {$sx * $leg_outer}] [expr {$sy * $leg_outer}]
    }
}

# GATE TO RESISTOR
set top_contact 5.28    ;# resistor contact, from the resistor centre
rect m1 [expr {$resistor_x - 0.23}] $leg_inner -$leg_inner $leg_outer
rect m1 [expr {$resistor_x - 0.23}] [expr {$top_contact - 0.185}] \
    [expr {$resistor_x + 0.23}] $leg_outer

# The generator's Metal2 over the resistor's top contact is short of the minimum area.
rect m2 [expr {$resistor_x - 0.18}] [expr {$top_contact - 0.225}] \
    [expr {$resistor_x + 0.18}] [expr {$top_contact + 0.225}]

# DRAIN RING
set drain_in [expr {$finger + 0.155}]
set drain_out [expr {$drain_in + $drain_band}]
foreach sign {-1 1} {
    rect m2 [expr {$sign * $drain_in}] -$drain_out [expr {$sign * $drain_out}] $drain_out
    rect m2 -$drain_out [expr {$sign * $drain_in}] $drain_out [expr {$sign * $drain_out}]
}

# PTAP RING
substrate_ring $ring_west -$ring $ring $ring

# VSS BRIDGES
# The source ring is enclosed by the gate and drain rings, so it reaches the ptap ring on
# Metal3, on the three sides away from the resistor.
proc oriented {swap u1 v1 u2 v2} {
    if {$swap} {lassign [list $v1 $u1 $v2 $u2] u1 v1 u2 v2}
    list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

set land [expr {$bridge - 0.1}]
foreach {sign swap} {1 0  1 1  -1 1} {
    set near [expr {$sign * ($inner + 0.1)}]
    set far [expr {$sign * ($outer - 0.1)}]
    set ring_in [expr {$sign * ($ring - 0.2)}]
    set ring_out [expr {$sign * ($ring + 0.2)}]
    via_stack 1 3 {*}[oriented $swap $near -$land $far $land]
    via_stack 1 3 {*}[oriented $swap $ring_in -$land $ring_out $land]
    around m3 0.05 {*}[oriented $swap $near -$land $ring_out $land]
}

# PORTS
set port_end [expr {$ring + 0.6}]
rect m2 $drain_out 2.5 $port_end 3.3
label_port g m2 [expr {$port_end - 0.4}] 2.5 $port_end 3.3

set bottom_contact [expr {-$top_contact}]
rect m2 [expr {$ring_west - 0.6}] [expr {$bottom_contact - 0.185}] \
    [expr {$resistor_x + 0.18}] [expr {$bottom_contact + 0.185}]
label_port tx_en m2 [expr {$ring_west - 0.6}] [expr {$bottom_contact - 0.185}] \
    [expr {$ring_west - 0.2}] [expr {$bottom_contact + 0.185}]

label_port vss m1 [expr {$ring - 0.25}] -4 [expr {$ring + 0.25}] -3

close_cell trigger
