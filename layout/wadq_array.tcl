# WADQ array layout

set start [::tcl::clock::milliseconds]
set root [pwd]
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
source $root/layout/wadq_array_unit.tcl
snap internal

puts "wadq_array: drawing the unit and the ring reference"
wadq::unit_cell wadq_array_unit
wadq::reference_cell wadq_array_ref

namespace eval wadq {
    variable left 5.0
    variable columns 13

    # Track pitches from the row A side down. TREF's VSS neighbour sits far off and OUTIP's
    # close, so that the two buses differ by what the idle units' extra drains add to TREF.
    variable track_pitches {1.0 1.5 5.0 1.5 1.5 1.5 1.5 1.5 1.5}
    variable channel [expr {1.8 + [::tcl::mathop::+ {*}$track_pitches]}]
    variable track_width 0.5
    variable right [expr {$left + $columns * $pitch + 3.0}]

    # Channel tracks from the row A side down
    variable tracks {VSS OUTIP TREF VSS OUTIN VSS OUTQP VSS OUTQN VSS}
    variable outputs {OUTIP OUTIN OUTQP OUTQN}

    # Common centroid: ring and cell of each active site
    variable sites {
        A2 {1 0} B3 {1 1} A4 {1 2} B5 {1 3} B7 {1 4} A8 {1 5} B9 {1 6} A10 {1 7}
        B2 {2 0} A3 {2 1} B4 {2 2} A5 {2 3} A7 {2 4} B8 {2 5} A9 {2 6} B10 {2 7}
    }

    # Idle columns that tap TREF; each joins its left neighbour
    variable tref_taps {1 12}

    # Left-edge joins of the ring node rails
    variable rail_joins {VG1 0.6 VG2 1.6 VCAS 2.6}
}

# Row origins: bottom edge of the frame and whether it is mirrored
proc wadq::row_origin {row} {
    variable height
    variable channel
    return [dict get [list \
        bottom [list 0.0 0] \
        B [list $height 0] \
        A [list [expr {2 * $height + $channel}] 1] \
        top [list [expr {3 * $height + $channel}] 1]] $row]
}

# Map a frame point of a placed unit to the top cell
proc wadq::at {column row x y} {
    variable left
    variable pitch
    variable height
    lassign [row_origin $row] y0 mirrored
    set ax [expr {$left + $column * $pitch + $x}]
    set ay [expr {$mirrored ? $y0 + $height - $y : $y0 + $y}]
    return [list $ax $ay]
}

# Paint a rectangle given in frame coordinates of one unit
proc wadq::urect {column row layer x1 y1 x2 y2} {
    lassign [at $column $row $x1 $y1] ax1 ay1
    lassign [at $column $row $x2 $y2] ax2 ay2
    rect $layer [expr {min($ax1, $ax2)}] [expr {min($ay1, $ay2)}] [expr {max($ax1, $ax2)}] [expr {max($ay1, $ay2)}]
}

# Paint a via given in frame coordinates of one unit
proc wadq::uvia {column row name x y args} {
    lassign [at $column $row $x $y] ax ay
    via $name $ax $ay {*}$args
}

# Centre line of a channel track
proc wadq::track_y {index} {
    variable height
    variable channel
    variable track_pitches
    set offset [::tcl::mathop::+ 0 {*}[lrange $track_pitches 0 [expr {$index - 1}]]]
    return [expr {2 * $height + $channel - 0.9 - $offset}]
}

# Index of a net's track nearest a row
proc wadq::track_of {net row} {
    variable tracks
    set found [lsearch -all $tracks $net]
    return [expr {$row eq "A" ? [lindex $found 0] : [lindex $found end]}]
}

# Run a Metal2 stub from a frame point into the channel and drop it on a track
proc wadq::tap {column row x y net} {
    set index [track_of $net $row]
    set ty [track_y $index]
    lassign [at $column $row $x $y] ax ay
    set end [expr {$row eq "A" ? $ty - 0.2 : $ty + 0.2}]
    rect metal2 [expr {$ax - 0.1}] [expr {min($ay, $end)}] [expr {$ax + 0.1}] [expr {max($ay, $end)}]
    via via2 $ax $ty 0.2 0.3
}

# Tie a frame point on the substrate strip to a Metal2 line above it
proc wadq::strip_tie {column row x} {
    variable switch_y
    variable switch_ring
    set y [expr {$switch_y + [lindex $switch_ring 1] + 0.385}]
    uvia $column $row via1 $x $y 0.2 0.3
    return $y
}

# Tie a device's gate bar to its ring in Metal1
proc wadq::tie_gate {column row device_y x} {
    variable gate_row_source
    set bar [expr {$device_y - $gate_row_source - 0.08}]
    set ring [expr {$device_y - 3.09 + 0.08}]
    urect $column $row metal1 $x $ring [expr {$x + 0.3}] [expr {$bar + 0.05}]
}

proc wadq::tie_source_gate {column row} {
    variable center
    variable source_y
    tie_gate $column $row $source_y [expr {$center + 1.0}]
}

proc wadq::tie_cascode_gate {column row} {
    variable center
    variable cascode_y
    tie_gate $column $row $cascode_y [expr {$center - 4.7}]
}

# Place one frame
proc wadq::place {cell column row name} {
    variable left
    variable pitch
    variable height
    lassign [row_origin $row] y0 mirrored
    set x0 [expr {$left + $column * $pitch}]
    if {$mirrored} {
        getcell $cell v child 0 0 parent [format %.3fum $x0] [format %.3fum [expr {$y0 + $height}]]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x0] [format %.3fum $y0]
    }
    identify $name
}

# Connect one switch gate to its line from the bottom edge
proc wadq::gate_line {column row k} {
    variable switch_x
    variable switch_column
    variable stack_y
    variable row_a_offset
    set gx [expr {[lindex $switch_x $k] + $switch_column}]
    if {$row eq "A"} {
        set lx [expr {$gx + $row_a_offset}]
        urect $column $row metal3 [expr {$gx - 0.2}] [expr {$stack_y - 0.2}] [expr {$lx + 0.2}] [expr {$stack_y + 0.2}]
    } else {
        set lx $gx
    }
    uvia $column $row via3 $lx $stack_y
    lassign [at $column $row $lx $stack_y] ax ay
    rect metal4 [expr {$ax - 0.15}] 0.0 [expr {$ax + 0.15}] $ay
    return $ax
}

# Label a port on a painted box
proc wadq::pin {name layer x1 y1 x2 y2 index {use signal}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
    port class inout
    port use $use
}

load wadq_array

puts "wadq_array: placing 52 frames"
foreach row {bottom B A top} {
    for {set column 0} {$column < $wadq::columns} {incr column} {
        set cell [expr {$column == 6 && $row in {A B} ? "wadq_array_ref" : "wadq_array_unit"}]
        wadq::place $cell $column $row "${row}_c$column"
    }
}

puts "wadq_array: rails and channel"
set rail_end [expr {$wadq::left + $wadq::columns * $wadq::pitch}]
foreach row {A B} {
    foreach {net join} $wadq::rail_joins {
        set y [set wadq::[string tolower $net]_y]
        lassign [wadq::at 0 $row 0 $y] - ay
        wadq::rect metal3 0.3 [expr {$ay - 0.2}] $rail_end [expr {$ay + 0.2}]
        wadq::via via2 $join $ay 0.3 0.4
    }
}
foreach {net join} $wadq::rail_joins {
    set y [set wadq::[string tolower $net]_y]
    lassign [wadq::at 0 B 0 $y] - yb
    lassign [wadq::at 0 A 0 $y] - ya
    wadq::rect metal2 [expr {$join - 0.1}] [expr {$yb - 0.2}] [expr {$join + 0.1}] [expr {$ya + 0.2}]
}

# Draw the tracks: TREF spans exactly what OUTIP spans
set half [expr {$wadq::track_width / 2.0}]
set vss_joins [list 4.0 [expr {$wadq::right - 1.0}]]
foreach net $wadq::tracks index {0 1 2 3 4 5 6 7 8 9} {
    set y [wadq::track_y $index]
    switch $net {
        VSS { set x1 3.5 }
        OUTIP - TREF { set x1 [expr {$wadq::left + 1.5}] }
        default { set x1 [expr {$wadq::left + 2 * $wadq::pitch + 1.5}] }
    }
    wadq::rect metal3 $x1 [expr {$y - $half}] $wadq::right [expr {$y + $half}]
    if {$net eq "VSS"} {
        foreach x $vss_joins { wadq::via via2 $x $y 0.2 0.4 }
    }
}
foreach x $vss_joins {
    wadq::rect metal2 [expr {$x - 0.1}] [expr {[wadq::track_y 9] - 0.2}] [expr {$x + 0.1}] [expr {[wadq::track_y 0] + 0.2}]
}

puts "wadq_array: wiring the sites"
set gate_lines {}
set vdd_lines {}
foreach row {A B} {
    for {set column 0} {$column < $wadq::columns} {incr column} {
        set site $row$column
        if {$column == 6} {
            # Ring reference: diode from the S bar to its VG rail through Metal4
            set ring [expr {$row eq "A" ? 1 : 2}]
            set rail [set wadq::vg${ring}_y]
            wadq::uvia $column $row via2 $wadq::source_gate_x $rail 0.2 0.4
            wadq::uvia $column $row via2 $wadq::cascode_gate_x $wadq::vcas_y 0.2 0.4
            wadq::uvia $column $row via3 7.7 $wadq::sbar_y
            wadq::uvia $column $row via3 7.7 $rail
            wadq::urect $column $row metal4 7.55 $rail 7.85 $wadq::sbar_y

            # Feed its rings from the channel's VSS track
            set ring_top [expr {$wadq::cascode_y + 3.09 + 0.08}]
            wadq::urect $column $row metal1 [expr {$wadq::vss_tie_x - 0.15}] $ring_top \
                [expr {$wadq::vss_tie_x + 0.15}] [expr {$ring_top + 0.5}]
            wadq::uvia $column $row via1 $wadq::vss_tie_x [expr {$ring_top + 0.25}] 0.2 0.3
            wadq::tap $column $row $wadq::vss_tie_x [expr {$ring_top + 0.25}] VSS
            continue
        }

        wadq::uvia $column $row via2 $wadq::cascode_gate_x $wadq::vcas_y 0.2 0.4
        wadq::tap $column $row $wadq::vss_tie_x [wadq::strip_tie $column $row $wadq::vss_tie_x] VSS

        if {[dict exists $wadq::sites $site]} {
            lassign [dict get $wadq::sites $site] ring cell
            wadq::uvia $column $row via2 $wadq::source_gate_x [set wadq::vg${ring}_y] 0.2 0.4
            foreach k {0 1 2 3} output $wadq::outputs suffix {IP IN QP QN} {
                set x [wadq::gate_line $column $row $k]
                lappend gate_lines [list R${ring}C$cell$suffix $x]
                wadq::tap $column $row [lindex $wadq::switch_x $k] $wadq::drain_top $output
            }
        } else {
            # Idle unit: source off, IP gate on VDD, three drains joined onto TREF
            # The QN drain goes to VSS, so that TREF carries what OUTIP does in the trim state.
            wadq::tie_source_gate $column $row
            lappend vdd_lines [wadq::gate_line $column $row 0]
            foreach k {1 2 3} {
                wadq::strip_tie $column $row [expr {[lindex $wadq::switch_x $k] + $wadq::switch_column}]
            }
            wadq::strip_tie $column $row [lindex $wadq::switch_x 3]
            # Join each pair of idle units in one strap, and tap TREF once per pair
            set first [lindex $wadq::switch_x 0]
            set last [lindex $wadq::switch_x end]
            if {$column in $wadq::tref_taps} {
                wadq::tap $column $row $first $wadq::drain_top TREF
            } else {
                set last [expr {$wadq::pitch + $first}]
            }
            wadq::urect $column $row metal3 [expr {$first - 0.15}] [expr {$wadq::strap_y - 0.15}] \
                [expr {$last + 0.15}] [expr {$wadq::strap_y + 0.15}]
            foreach x [lrange $wadq::switch_x 0 2] {
                wadq::uvia $column $row via2 $x $wadq::strap_y 0.2 0.3
            }
        }
    }
}

puts "wadq_array: tying the dummies"
set dummy_lines {}
foreach row {bottom top} {
    lassign [wadq::at 0 $row 0 $wadq::stack_y] - y
    lappend dummy_lines $y
    wadq::rect metal3 3.6 [expr {$y - 0.2}] $rail_end [expr {$y + 0.2}]
    wadq::via via2 [lindex $vss_joins 0] $y 0.2 0.4
    for {set column 0} {$column < $wadq::columns} {incr column} {
        wadq::tie_source_gate $column $row
        wadq::tie_cascode_gate $column $row
        wadq::uvia $column $row via1 [expr {$wadq::center - 2.88}] 8.8 0.3 0.4
        wadq::uvia $column $row via1 [lindex [wadq::columns $wadq::center 1 8] 1] 17.05 0.2 0.3
        foreach x $wadq::switch_x {
            wadq::strip_tie $column $row $x
            wadq::strip_tie $column $row [expr {$x + $wadq::switch_column}]
        }
    }
}

# Join both dummy rows' VSS lines to the channel's left VSS join
set x [lindex $vss_joins 0]
wadq::rect metal2 [expr {$x - 0.1}] [expr {[lindex $dummy_lines 0] - 0.2}] [expr {$x + 0.1}] [expr {[lindex $dummy_lines 1] + 0.2}]

puts "wadq_array: VDD bar and ports"
set vdd_y 0.6
wadq::rect metal3 [expr {$wadq::left + 2.0}] [expr {$vdd_y - 0.3}] $rail_end [expr {$vdd_y + 0.3}]
foreach x $vdd_lines { wadq::via via3 $x $vdd_y 0.4 0.6 }

# Number the ports in the schematic's order
set index 1
foreach net {VG1 VG2 VCAS} {
    set y [set wadq::[string tolower $net]_y]
    lassign [wadq::at 0 B 0 $y] - ay
    wadq::pin $net metal3 0.3 [expr {$ay - 0.2}] 0.7 [expr {$ay + 0.2}] $index
    incr index
}
foreach ring {1 2} {
    for {set cell 0} {$cell < 8} {incr cell} {
        foreach suffix {IP IN QP QN} {
            set name R${ring}C$cell$suffix
            foreach line $gate_lines {
                lassign $line line_name x
                if {$line_name eq $name} break
            }
            wadq::pin $name metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.3 $index
            incr index
        }
    }
}
foreach net {OUTIP OUTIN OUTQP OUTQN TREF} {
    set y [wadq::track_y [lsearch $wadq::tracks $net]]
    wadq::pin $net metal3 [expr {$wadq::right - 0.5}] [expr {$y - $half}] $wadq::right [expr {$y + $half}] $index
    incr index
}
wadq::pin VDD metal3 [expr {$wadq::left + 2.0}] [expr {$vdd_y - 0.3}] [expr {$wadq::left + 2.6}] [expr {$vdd_y + 0.3}] $index
incr index
set y [wadq::track_y 0]
wadq::pin VSS metal3 [expr {$wadq::right - 0.5}] [expr {$y - $half}] $wadq::right [expr {$y + $half}] $index ground

save wadq_array
foreach cell [cellname list allcells] {
    if {[string match sg13_lv_nmos_* $cell]} {
        load $cell
        save $cell
    }
}
puts [format "wadq_array: %.1f x %.1f um, written to build/layout in %.2f s" \
    [expr {$wadq::right}] [expr {4 * $wadq::height + $wadq::channel}] \
    [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
quit -noprompt
