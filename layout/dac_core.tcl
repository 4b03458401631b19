crashbackups stop
snap internal

# geometry of the array, in um
set pitch_x 1.89
set pitch_y 84.76
set columns 66
set rows 4
set head_half 0.655
set head_centre 41.0375
set head_half_height 1.0525
set track_pitch 0.8
set track_width 0.4
set wire_width 0.3

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc area {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2} {
    set half [expr {$::wire_width / 2.0}]
    if {$x1 == $x2} {
        area $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        area $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# metal1 stub at the height of a contact, 0.23 um like the generators' own
proc stub {x1 x2 y} {
    area metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc column_x {column} {
    return [expr {($column - ($::columns - 1) / 2.0) * $::pitch_x}]
}

proc row_y {row} {
    return [expr {($row - ($::rows - 1) / 2.0) * $::pitch_y}]
}

# x of the gap left of a column, where no drop runs
proc gap_x {column} {
    return [expr {[column_x $column] - $::pitch_x / 2.0}]
}

# device cells from the kit's generators
set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 80.08 nx $columns m $rows guard 0]
set switch_pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 12 l 0.15 nf 2 guard 1 viagt 60]
set pfet_pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 2 guard 1 viagt 100]
set nfet_pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 2 guard 1 viagt 100]
set end_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 12 l 0.15 nf 1 guard 1 viagt 100]
set ref_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.15 nf 2 guard 1 viagt 100]

load dac_core
box values 0 0 0 0
place $array 0 0

# quads
# A quad's letter counts groups of eight columns out from the centre line, and its
# number the column within the group. The unit's pieces a and b stand left of the
# line in the upper and lower row, c and d right of it in the lower and upper row.
set units {
    A1 ref leg0_mid       A2 leg0_mid leg0
    A3 ref leg1_mid       A4 leg1_mid leg1
    A5 ref leg2_mid       A6 leg2_mid leg2
    A7 ref leg3_mid       A8 leg3_mid leg3
    B1 ref leg4_mid       B2 leg4_mid leg4
    B3 ref leg5_mid       B4 leg5_mid leg5
    B5 ref leg6_mid       B6 leg6_mid leg6
    B7 ref tap4
    B8 tap4 bit4_mid      C1 bit4_mid bit4
    C2 tap4 tap3
    C3 tap3 bit3_mid      C4 bit3_mid bit3
    C5 tap3 tap2
    C6 tap2 bit2_mid      C7 bit2_mid bit2
    C8 tap2 tap1
    D1 tap1 bit1_mid      D2 bit1_mid bit1
    D3 tap1 tap0
    D4 tap0 bit0_mid      D5 bit0_mid bit0
    D6 tap0 end_mid       D7 end_mid end
}

proc quad_offset {quad} {
    set group [string first [string index $quad 0] ABCD]
    return [expr {$group * 8 + [string range $quad 1 end] - 1}]
}

set centre_left [expr {$columns / 2 - 1}]
set upper_top [expr {[row_y 2] + $head_centre}]
set lower_bottom [expr {[row_y 1] - $head_centre}]

# inner straps, upper row to lower row in every column
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    area metal1 [expr {$x - $head_half}] [expr {[row_y 1] + $head_centre - $head_half_height}] \
        [expr {$x + $head_half}] [expr {[row_y 2] - $head_centre + $head_half_height}]
}

# dummy ring and quad D8, all tied to VSS in metal1
set ring_left [expr {[column_x 0] - $head_half}]
set ring_right [expr {[column_x [expr {$columns - 1}]] + $head_half}]
set ring_top [expr {[row_y 3] + $head_centre + $head_half_height}]
set ring_bottom [expr {[row_y 0] - $head_centre - $head_half_height}]
set tie_x [expr {$ring_left - 1.0}]
area metal1 $ring_left $ring_bottom [expr {[column_x 1] + $head_half}] $ring_top
area metal1 [expr {[column_x [expr {$columns - 2}]] - $head_half}] $ring_bottom $ring_right $ring_top
foreach row {0 3} {
    foreach side {-1 1} {
        set y [expr {[row_y $row] + $side * $head_centre}]
        area metal1 [expr {$tie_x - 0.5}] [expr {$y - $head_half_height}] \
            $ring_right [expr {$y + $head_half_height}]
    }
}

# bottom channel, one track for each unit from piece b to piece c
set bottom_track [expr {$ring_bottom - 1.5}]
foreach {quad start end} $units {
    set offset [quad_offset $quad]
    set y [expr {$bottom_track - $offset * $track_pitch}]
    set left [column_x [expr {$centre_left - $offset}]]
    set right [column_x [expr {$centre_left + 1 + $offset}]]
    foreach x [list $left $right] {
        via1 $x $lower_bottom
        wire metal2 $x $lower_bottom $x $y
        via2 $x $y
    }
    area metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
}

# switch row
set group_pitch [expr {3 * $pitch_x}]
set ref_x [gap_x 6]
set first_group_x [gap_x 11]
set legs {t0 leg0 t1 leg1 t2 leg2 t3 leg3 t4 leg4 t5 leg5 t6 leg6 b4 bit4 b3 bit3 b2 bit2 b1 bit1 b0 bit0}
set group_count [expr {[llength $legs] / 2}]
set end_x [expr {[gap_x 48] + 0.22}]

# top channel, one track for each net at the top heads
set top_track [expr {$ring_top + 1.5}]
set terminals [dict create]
foreach {quad start end} $units {
    set offset [quad_offset $quad]
    dict lappend terminals $start [list [column_x [expr {$centre_left - $offset}]] drop]
    dict lappend terminals $end [list [column_x [expr {$centre_left + 1 + $offset}]] drop]
}
set group_x $first_group_x
foreach {input leg} $legs {
    dict lappend terminals $leg [list $group_x riser]
    set group_x [expr {$group_x + $group_pitch}]
}
dict lappend terminals ref [list $ref_x riser]
dict lappend terminals end [list [expr {$end_x - 0.22}] riser]
set track_count [dict size $terminals]
set switch_y [expr {$top_track + ($track_count - 1) * $track_pitch + 12.0}]
set riser_top [expr {$switch_y - 4.0}]
set ref_riser_top [expr {$switch_y - 8.0}]

set track 0
dict for {net points} $terminals {
    set y [expr {$top_track + $track * $track_pitch}]
    set xs {}
    foreach point $points {
        lassign $point x kind
        lappend xs $x
        if {$kind eq "drop"} {
            via1 $x $upper_top
            wire metal2 $x $upper_top $x $y
        } elseif {$net eq "ref"} {
            wire metal2 $x $y $x $ref_riser_top
        } else {
            wire metal2 $x $y $x $riser_top
        }
        via2 $x $y
    }
    area metal3 [tcl::mathfunc::min {*}$xs] [expr {$y - $track_width / 2}] \
        [tcl::mathfunc::max {*}$xs] [expr {$y + $track_width / 2}]
    incr track
}

# leg groups
# Each group stacks the driver pair of pfets, the pair of nfets and the switch pair,
# all with fingers a (left, gate contact below) and b (right, gate contact above).
# The switch's finger a takes IOUT and finger b DUMP, the leg on the shared strip.
set pfet_y [expr {$switch_y + 12.2}]
set nfet_y [expr {$switch_y + 8.9}]
set pin_y [expr {$switch_y + 15.5}]
set group_x $first_group_x
foreach {input leg} $legs {
    set x $group_x
    set inverted_x [expr {$x - 1.9}]
    set buffered_x [expr {$x + 1.9}]
    set input_x [expr {$x - 2.7}]
    place $switch_pair $x $switch_y
    place $nfet_pair $x $nfet_y
    place $pfet_pair $x $pfet_y

    # drains of the driver pairs
    foreach y [list $pfet_y $nfet_y] {
        stub $inverted_x [expr {$x - 0.365}] $y
        via1 $inverted_x $y
        stub [expr {$x + 0.365}] $buffered_x $y
        via1 $buffered_x $y
    }

    # gates of the drivers
    foreach {y offset} [list $pfet_y 0.82 $nfet_y 0.525] {
        stub $inverted_x [expr {$x + 0.385}] [expr {$y + $offset}]
        via1 $inverted_x [expr {$y + $offset}]
        stub $input_x [expr {$x - 0.095}] [expr {$y - $offset}]
        via1 $input_x [expr {$y - $offset}]
    }

    # gates of the switches
    stub $inverted_x [expr {$x + 0.385}] [expr {$switch_y + 6.275}]
    via1 $inverted_x [expr {$switch_y + 6.275}]
    stub [expr {$x - 0.385}] $buffered_x [expr {$switch_y - 6.275}]
    via1 $buffered_x [expr {$switch_y - 6.275}]

    wire metal2 $inverted_x [expr {$switch_y + 6.275}] $inverted_x [expr {$pfet_y + 0.82}]
    wire metal2 $buffered_x [expr {$switch_y - 6.275}] $buffered_x $pfet_y
    wire metal2 $input_x [expr {$nfet_y - 0.525}] $input_x $pin_y
    pin $input metal2 $input_x $pin_y

    # supplies, outputs and the leg
    stack $x $pfet_y
    stack [expr {$x + 0.6}] [expr {$pfet_y + 1.33}]
    stack $x $nfet_y
    stack [expr {$x + 0.6}] [expr {$nfet_y + 1.035}]
    stack [expr {$x + 0.4}] [expr {$switch_y + 6.785}]
    stack [expr {$x - 0.48}] [expr {$switch_y + 3.0}]
    stack [expr {$x + 0.48}] [expr {$switch_y - 1.0}]
    via1 $x $riser_top

    set group_x [expr {$group_x + $group_pitch}]
}
set last_group_x [expr {$group_x - $group_pitch}]

# reference switch, its two fingers in parallel with REF on the shared strip
place $ref_switch $ref_x $switch_y
set enable_x [expr {$ref_x - 1.9}]
stub $enable_x [expr {$ref_x + 0.385}] [expr {$switch_y + 10.275}]
via1 $enable_x [expr {$switch_y + 10.275}]
stub $enable_x [expr {$ref_x - 0.095}] [expr {$switch_y - 10.275}]
via1 $enable_x [expr {$switch_y - 10.275}]
wire metal2 $enable_x [expr {$switch_y - 10.275}] $enable_x $pin_y
pin en metal2 $enable_x $pin_y
stack [expr {$ref_x - 0.48}] [expr {$switch_y + 8.0}]
stack [expr {$ref_x + 0.48}] [expr {$switch_y + 8.0}]
stack [expr {$ref_x + 0.6}] [expr {$switch_y + 10.785}]
via1 $ref_x $ref_riser_top

# termination switch, gate on VDD
place $end_switch $end_x $switch_y
set gate_x [expr {$end_x + 1.9}]
foreach y [list [expr {$switch_y - 6.275}] [expr {$switch_y + 6.275}]] {
    stub [expr {$end_x - 0.145}] $gate_x $y
    via1 $gate_x $y
}
wire metal2 $gate_x [expr {$switch_y - 6.275}] $gate_x [expr {$switch_y + 12.75}]
via2 $gate_x [expr {$switch_y + 12.75}]
stack [expr {$end_x + 0.22}] [expr {$switch_y - 1.0}]
stack [expr {$end_x - 0.4}] [expr {$switch_y + 6.785}]
via1 [expr {$end_x - 0.22}] $riser_top

# rails and buses
set rail_left [expr {$tie_x - 0.5}]
set rail_right [expr {$gate_x + 0.5}]
area metal3 $rail_left [expr {$switch_y + 6.4}] $rail_right [expr {$switch_y + 11.1}]
area metal3 [expr {$first_group_x - 1.0}] [expr {$switch_y + 11.6}] $rail_right [expr {$switch_y + 13.9}]
area metal3 [expr {$first_group_x - 1.0}] [expr {$switch_y + 2.75}] [expr {$last_group_x + 1.0}] [expr {$switch_y + 3.25}]
area metal3 [expr {$first_group_x - 1.0}] [expr {$switch_y - 1.25}] [expr {$end_x + 1.0}] [expr {$switch_y - 0.75}]
pin vss metal3 [expr {$rail_left + 0.2}] [expr {$switch_y + 8.75}]
pin vdd metal3 [expr {$rail_right - 0.2}] [expr {$switch_y + 12.75}]
pin iout metal3 [expr {$first_group_x - 0.9}] [expr {$switch_y + 3.0}]
pin dump metal3 [expr {$first_group_x - 0.9}] [expr {$switch_y - 1.0}]

# dummy ring to the VSS rail
area metal1 [expr {$tie_x - 0.5}] $ring_top [expr {$tie_x + 0.5}] [expr {$switch_y + 8.75}]
stack $tie_x [expr {$switch_y + 8.75}]

select top cell
gds write dac_core.gds
quit -noprompt
