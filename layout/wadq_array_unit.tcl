# WADQ array unit cells

namespace eval wadq {
    # Unit frame and site pitch
    variable pitch 14.0
    variable height 24.3
    variable center 7.0

    # Device centres and generator geometry
    variable source_y 5.2
    variable cascode_y 13.8
    variable switch_y 19.75
    variable switch_x {2.77 5.55 8.45 11.23}
    variable switch_column 0.51
    variable source_ring {6.27 3.09}
    variable cascode_ring {6.03 3.09}
    variable switch_ring {1.02 1.965}
    variable gate_row_source 2.72
    variable gate_row_switch 1.595

    # Rails, bars and pads inside the frame
    variable vg1_y 0.5
    variable vg2_y 1.3
    variable vcas_y 9.0
    variable xbar_y 10.1
    variable sbar_y 17.35
    variable stack_y 22.8
    variable strap_y 22.1
    variable drain_top 22.5
    variable source_gate_x 5.56
    variable cascode_gate_x 6.31
    variable vss_tie_x 7.0
    variable row_a_offset 0.8
}

# Paint one rectangle in um
proc wadq::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a via with metal pads of the given size on both sides
proc wadq::via {name x y {pad_x 0.4} {pad_y 0.4}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $name]
    set hx [expr {$pad_x / 2.0}]
    set hy [expr {$pad_y / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place one generated NMOS by its centre. Gates get no vias: the generator's Metal2 gate
# pads sit 0.2 um from the column Metal2 and would block the stubs that leave the device.
proc wadq::nmos {name cx cy ring w l nf args} {
    lassign $ring rx ry
    box values [format %.3fum [expr {$cx - $rx}]] [format %.3fum [expr {$cy - $ry}]] \
        [format %.3fum [expr {$cx - $rx}]] [format %.3fum [expr {$cy - $ry}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 guard 1 viagate 0 {*}$args
}

# Column centres of a generated device
proc wadq::columns {cx l nf} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# Draw source and cascode with the node between them
proc wadq::draw_stack {} {
    variable center
    variable source_y
    variable cascode_y
    variable source_ring
    variable cascode_ring
    variable gate_row_source
    variable xbar_y
    variable vg1_y
    variable vcas_y
    variable source_gate_x
    variable cascode_gate_x

    nmos source $center $source_y $source_ring 5 2.5 4
    nmos cascode $center $cascode_y $cascode_ring 5 1 8

    # Tie the source device's outer columns to its ring
    lassign [columns $center 2.5 4] left drain_left middle drain_right right
    set ring_left [expr {$center - [lindex $source_ring 0] + 0.08}]
    set ring_right [expr {$center + [lindex $source_ring 0] - 0.08}]
    rect metal1 $ring_left [expr {$source_y - 2.0}] [expr {$left + 0.08}] [expr {$source_y + 2.0}]
    rect metal1 [expr {$right - 0.08}] [expr {$source_y - 2.0}] $ring_right [expr {$source_y + 2.0}]

    # Take the middle column up on Metal2 to a substrate patch between the rings
    set patch_y [expr {$source_y + [lindex $source_ring 1] + 0.45}]
    rect metal2 [expr {$middle - 0.1}] [expr {$source_y + 2.4}] [expr {$middle + 0.1}] [expr {$patch_y + 0.15}]
    via via1 $middle $patch_y 0.2 0.3
    rect metal1 [expr {$middle - 0.2}] [expr {$source_y + [lindex $source_ring 1] + 0.08}] \
        [expr {$middle + 0.2}] [expr {$cascode_y - [lindex $cascode_ring 1] - 0.08}]

    # Join the source gates and bring them down to the rails
    set row [expr {$source_y - $gate_row_source}]
    rect metal1 [expr {$center - 5.46}] [expr {$row - 0.08}] [expr {$center + 5.46}] [expr {$row + 0.08}]
    via via1 $source_gate_x $row 0.3 0.21
    rect metal2 [expr {$source_gate_x - 0.1}] [expr {$vg1_y - 0.2}] [expr {$source_gate_x + 0.1}] [expr {$row + 0.1}]

    # Join the cascode gates and bring them down to the VCAS rail
    set row [expr {$cascode_y - $gate_row_source}]
    rect metal1 [expr {$center - 5.22}] [expr {$row - 0.08}] [expr {$center + 5.22}] [expr {$row + 0.08}]
    via via1 $cascode_gate_x $row 0.3 0.21
    rect metal2 [expr {$cascode_gate_x - 0.1}] [expr {$vcas_y - 0.2}] [expr {$cascode_gate_x + 0.1}] [expr {$row + 0.1}]

    # Join the node between source and cascode on Metal3
    foreach x [list $drain_left $drain_right] {
        rect metal2 [expr {$x - 0.1}] [expr {$source_y + 2.4}] [expr {$x + 0.1}] [expr {$xbar_y + 0.2}]
        via via2 $x $xbar_y 0.2 0.3
    }
    set cascode_columns [columns $center 1 8]
    for {set k 0} {$k <= 8} {incr k 2} {
        set x [lindex $cascode_columns $k]
        rect metal2 [expr {$x - 0.1}] [expr {$xbar_y - 0.2}] [expr {$x + 0.1}] [expr {$cascode_y - 2.4}]
        via via2 $x $xbar_y 0.2 0.3
    }
    rect metal3 [expr {[lindex $cascode_columns 0] - 0.2}] [expr {$xbar_y - 0.2}] \
        [expr {[lindex $cascode_columns end] + 0.2}] [expr {$xbar_y + 0.2}]

    # Bridge the two rings in Metal1 beyond the gate pads, in strips under 1 um for M1.e
    set bottom [expr {$source_y + [lindex $source_ring 1] + 0.08}]
    set top [expr {$cascode_y - [lindex $cascode_ring 1] - 0.08}]
    foreach side {-1 1} {
        set inner [expr {$center + $side * 2.85}]
        set outer [expr {$center + $side * 3.47}]
        rect metal1 [expr {min($inner, $outer)}] $bottom [expr {max($inner, $outer)}] $top
    }
}

# Bring the cascode drains up to the S bar
proc wadq::draw_sbar {} {
    variable center
    variable cascode_y
    variable sbar_y
    set columns [columns $center 1 8]
    for {set k 1} {$k < 8} {incr k 2} {
        set x [lindex $columns $k]
        rect metal2 [expr {$x - 0.1}] [expr {$cascode_y + 2.4}] [expr {$x + 0.1}] [expr {$sbar_y + 0.2}]
        via via2 $x $sbar_y 0.2 0.3
    }
    return [list [lindex $columns 1] [lindex $columns 7]]
}

# Draw the four switches with their gate pads and drains
proc wadq::draw_switches {} {
    variable switch_x
    variable switch_column
    variable switch_y
    variable switch_ring
    variable gate_row_switch
    variable sbar_y
    variable stack_y
    variable drain_top
    variable cascode_y
    variable cascode_ring

    set names {ip in qp qn}
    foreach x $switch_x name $names {
        # Leave the ring's top side bare of contacts and Metal1, to make room for the gate via
        nmos switch_$name $x $switch_y $switch_ring 2.75 0.13 2 gtc 0 full_metal 0

        # Take the outer columns down to the S bar
        foreach side [list -$switch_column $switch_column] {
            set sx [expr {$x + $side}]
            rect metal2 [expr {$sx - 0.1}] [expr {$sbar_y - 0.2}] [expr {$sx + 0.1}] [expr {$switch_y - 0.4}]
            via via2 $sx $sbar_y 0.2 0.3
        }

        # Join the gates at both ends
        set row [expr {$switch_y - $gate_row_switch}]
        rect metal1 [expr {$x - 0.445}] [expr {$row - 0.08}] [expr {$x + 0.445}] [expr {$row + 0.08}]
        set row [expr {$switch_y + $gate_row_switch}]
        rect metal1 [expr {$x - 0.445}] [expr {$row - 0.08}] [expr {$x + $switch_column + 0.15}] [expr {$row + 0.08}]

        # Lift the gate above the right column, clear of its Metal2, to a Metal3 pad
        set gx [expr {$x + $switch_column}]
        set gy [expr {$switch_y + $gate_row_switch + 0.085}]
        via via1 $gx $gy 0.3 0.21
        rect metal2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] $stack_y
        via via2 $gx $stack_y

        # Carry the drain up to the frame's channel side
        rect metal2 [expr {$x - 0.1}] [expr {$switch_y + 0.4}] [expr {$x + 0.1}] $drain_top
    }

    # Fill the gaps between the rings with substrate Metal1
    lassign $switch_ring rx ry
    set left [expr {[lindex $switch_x 0] - $rx}]
    set right [expr {[lindex $switch_x end] + $rx}]
    rect metal1 $left [expr {$cascode_y + [lindex $cascode_ring 1] + 0.08}] $right [expr {$switch_y - $ry - 0.08}]

    # Draw the substrate strip above the switches, fed from the ring sides between them
    set strip_bottom [expr {$switch_y + $ry + 0.085}]
    set strip_top [expr {$strip_bottom + 0.6}]
    rect metal1 $left $strip_bottom $right $strip_top
    foreach x [lrange $switch_x 0 end-1] {
        set next [lindex $switch_x [expr {[lsearch $switch_x $x] + 1}]]
        rect metal1 [expr {$x + $rx + 0.08}] [expr {$switch_y - 0.6}] [expr {$next - $rx - 0.08}] $strip_top
    }
}

# Draw the unit: source, cascode, four switches
proc wadq::unit_cell {name} {
    variable sbar_y
    variable switch_x
    variable switch_column
    load $name
    draw_stack
    lassign [draw_sbar] first last
    set left [expr {min($first, [lindex $switch_x 0] - $switch_column) - 0.2}]
    set right [expr {max($last, [lindex $switch_x end] + $switch_column) + 0.2}]
    rect metal3 $left [expr {$sbar_y - 0.2}] $right [expr {$sbar_y + 0.2}]
    draw_switches
    save $name
}

# Draw the ring reference: source and cascode without switches
proc wadq::reference_cell {name} {
    variable sbar_y
    load $name
    draw_stack
    lassign [draw_sbar] first last
    rect metal3 [expr {$first - 0.2}] [expr {$sbar_y - 0.2}] [expr {$last + 0.2}] [expr {$sbar_y + 0.2}]
    save $name
}
