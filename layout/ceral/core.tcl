# Ceral converter core

# Inverter
#
# The nfet row sits in a p-tap ring and the pfet row in an n-well ring to its
# right, as in the transmission gate. Both rows share one finger width, so the
# output tracks line up and cross between the rings in met1, and so do the
# gate bars. The n-well ring and the pfet sources take the supply port, which
# is vref for the bottom-plate drivers and vdd for the logic.

proc ceral::inverter {name n_width n_length n_fingers p_width p_length p_fingers ring outdir} {
    variable ring_clearance
    variable well_margin
    variable track_height
    ceral::check_cell_name $name
    ceral::check_mos nfet $n_width $n_length
    ceral::check_mos pfet $p_width $p_length
    ceral::check_count "nfet finger count" $n_fingers
    ceral::check_count "pfet finger count" $p_fingers
    ceral::check_ring_width $ring
    if {$n_width != $p_width} {
        ceral::fail "the nfet and pfet fingers must share one width, got $n_width and $p_width um"
    }

    ceral::new_cell $name

    # Draw the nfet row in its p-tap ring
    lassign [ceral::inverter_row $n_fingers vss] gates regions
    set nrow [ceral::draw_row 0 0 nfet $n_width $n_length $gates $regions {out vss} in ""]
    set nring [ceral::ring_around $nrow $ring p]

    # Draw the pfet row in its n-well ring to the right
    lassign [ceral::inverter_row $p_fingers vdd] gates regions
    set offset [expr {[dict get $nring right] + 1.0 + $well_margin + $ring + $ring_clearance + 0.1}]
    set prow [ceral::draw_row $offset 0 pfet $p_width $p_length $gates $regions {out vdd} in ""]
    set pring [ceral::ring_around $prow $ring n]

    # Join the output tracks and the gate bars across both rings
    foreach track {out gate_top} {
        set y [dict get $nrow tracks $track]
        ceral::rect m1 [dict get $nrow track_right] [expr {$y - $track_height / 2.0}] \
            [dict get $prow track_left] [expr {$y + $track_height / 2.0}]
    }

    # Tie each row's source track down to its ring
    ceral::tie_down $nrow vss $nring
    ceral::tie_down $prow vdd $pring

    ceral::track_pin in $nrow gate_top 1
    ceral::track_pin out $nrow out 2
    ceral::ring_pin vdd $pring 3
    ceral::ring_pin vss $nring 4
    ceral::write_gds $name $outdir
    ceral::inverter_netlist $name $n_width $n_length $n_fingers $p_width $p_length $p_fingers $outdir
}

proc ceral::inverter_row {fingers supply} {
    set gates [lrepeat $fingers in]
    set regions {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend regions [expr {$i % 2 ? "out" : $supply}]
    }
    return [list $gates $regions]
}

# Run a met1 bar from a track's left end down to the ring's strap

proc ceral::tie_down {row net ring} {
    variable track_height
    set half [expr {$track_height / 2.0}]
    set y [dict get $row tracks $net]
    set left [dict get $row track_left]
    set x1 [expr {$left - 0.14}]
    set x0 [expr {$x1 - $track_height}]
    ceral::rect m1 $x0 [expr {[dict get $ring strap_y] - $half}] $x1 [expr {$y + $half}]
    ceral::rect m1 $x0 [expr {$y - $half}] [expr {$left + 0.1}] [expr {$y + $half}]
}

proc ceral::inverter_netlist {name n_width n_length n_fingers p_width p_length p_fingers outdir} {
    set text "* $name, written by the ceral package from its parameters\n"
    append text ".subckt $name in out vdd vss\n"
    for {set i 0} {$i < $n_fingers} {incr i} {
        append text [ceral::mos_line N$i out in vss vss nfet $n_width $n_length]
    }
    for {set i 0} {$i < $p_fingers} {incr i} {
        append text [ceral::mos_line P$i out in vdd vdd pfet $p_width $p_length]
    }
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}

# Switch block of one side
#
# One side's reset, s2 and precharge gates and its two control inverters, as
# rows of strips in a p-tap block and an n-well block. Every line runs out to
# a met2 column of its net in one channel on the left. The nets are generic:
# top is topx or topy, pin is cxp or cxn, and pre is vref or vss, which the
# core joins when it places the block for each side.
#
# Each side's gates name the threshold of their nfets, then of their pfets.
# Y's reset pfets are standard because in the MSB trial of a small sensor at
# low supply topy rises above vdd, and an lvt pfet gated at vdd then drains it
# into vcm. topx stays under vdd and settles to vcm from above in the reset,
# where X's lvt pfets carry it at low supply and cold.

namespace eval ceral {
    variable switch_sizes {
        x {reset {lvt lvt 1.0 0.5 4} s2 {lvt lvt 1.0 0.5 4} precharge {standard standard 1.0 0.5 4}}
        y {reset {lvt standard 1.0 0.5 4} s2 {lvt lvt 1.0 0.5 4} precharge {standard standard 1.0 0.5 4}}
    }
    variable switch_columns {
        vss {left 0} vdd {left 1} s1 {left 2} s1b {left 3} s2 {left 4} s2b {left 5}
        top {left 6} vcm {left 7} pin {left 8} pre {left 9}
    }
}

proc ceral::alternate {count first second} {
    set regions {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend regions [expr {$i % 2 ? $second : $first}]
    }
    return $regions
}

proc ceral::switch_rows {type side} {
    variable switch_sizes
    set rows {}
    foreach {key first second gate_n gate_p} {reset top vcm s1 s1b s2 pin top s2 s2b precharge pin pre s1 s1b} {
        lassign [dict get $switch_sizes $side $key] n_flavour p_flavour width length fingers
        if {$type eq "n"} {
            set device nfet[expr {$n_flavour eq "lvt" ? "_lvt" : ""}]
            set gate $gate_n
        } else {
            set device pfet[expr {$p_flavour eq "lvt" ? "_lvt" : ""}]
            set gate $gate_p
        }
        set regions [ceral::alternate $fingers $first $second]
        lappend rows [list [ceral::strip $device $width $length [lrepeat $fingers $gate] $regions \
            [list $first $second] $gate ""]]
    }

    # Add the two control inverters, s1 to s1b and s2 to s2b
    foreach {input output} {s1 s1b s2 s2b} {
        if {$type eq "n"} {
            set strip [ceral::strip nfet 1.0 0.15 [list $input] [list vss $output] [list $output vss] $input ""]
        } else {
            set strip [ceral::strip pfet 1.0 0.25 [list $input $input] [list vdd $output vdd] \
                [list $output vdd] $input ""]
        }
        lappend rows [list $strip]
    }
    return $rows
}

proc ceral::core_side {name side outdir} {
    variable channel_margin
    variable switch_columns
    ceral::check_cell_name $name
    ceral::new_cell $name
    set blocks [list [ceral::switch_rows n $side] p vss [ceral::switch_rows p $side] n vdd]
    lassign [ceral::stack_blocks $blocks] lines edge
    set spans [ceral::route_channels $lines $switch_columns [expr {$edge + $channel_margin}]]
    dict for {net place} $switch_columns {
        ceral::column_label $spans $net left
    }
    return $spans
}

# Place a cell with its origin at (x, y), mirrored left to right when flip is set

proc ceral::place {cell x y {flip 0}} {
    box values [ceral::to_grid $x] [ceral::to_grid $y] [ceral::to_grid $x] [ceral::to_grid $y]
    if {$flip} {
        getcell $cell child 0 0 parent [ceral::to_grid $x] [ceral::to_grid $y] h
    } else {
        getcell $cell child 0 0 parent [ceral::to_grid $x] [ceral::to_grid $y]
    }
}

# Drop a via with its pads, centred on (x, y)

proc ceral::via_at {via x y} {
    set h 0.16
    switch -- $via {
        via1 {
            set h 0.13
            ceral::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            ceral::rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        via2 {
            ceral::rect m2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
            ceral::rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
        via3 {
            ceral::rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
            ceral::rect m4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
    ceral::rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Climb from met2 to met4 at (x, y), the via3 one step above the via2

proc ceral::climb {x y} {
    ceral::via_at via2 $x $y
    ceral::rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.81}]
    ceral::via_at via3 $x [expr {$y + 0.6}]
}

# Converter core
#
# The two arrays sit side by side, X mirrored, so both top exits face the
# axis at the same distance. The comparator sits on the axis above them, with
# one switch block on each side, and the rails of the shared nets run above.
# Each bit's driver sits under its array at the gap between two columns, and
# its output rises in met2 to the bit's bus. The upper drivers are sized with
# their groups, and the lower ones, which reach the top plate only through Cs,
# are all one unit. The Y drivers take b through an inverter row below them.
# The b inputs run in met1 across the bottom, and vertical met4 straps at both
# edges carry the supplies between the rails.

namespace eval ceral {
    variable core_gap 6.15
    variable core_comparator_rise 3.5
    variable core_rail_rise 66.0
    variable core_side_x 32.0
    variable core_driver_top -9.13
    variable core_edge 146.0
    variable core_driver_cells {
        9 ceral_driver16 8 ceral_driver8 7 ceral_driver4 6 ceral_driver2 5 ceral_inverter
        4 ceral_inverter 3 ceral_inverter 2 ceral_inverter 1 ceral_inverter 0 ceral_inverter
    }
}

proc ceral::cdc_core {name outdir} {
    variable core_gap
    variable core_comparator_rise
    variable core_rail_rise
    variable core_side_x
    variable core_edge
    variable core_driver_cells
    ceral::check_cell_name $name

    # Read the signed-off parts and draw the switch blocks
    set drivers [lsort -unique [dict values $core_driver_cells]]
    foreach cell [list cdac comparator {*}$drivers] {
        set path [file join $outdir gds $cell.gds]
        if {![file exists $path]} {
            ceral::fail "the core needs $path, which is not built"
        }
        gds read $path
    }
    set exit [ceral::cell_frame cdac {top}]
    set frames [dict create]
    foreach cell $drivers {
        dict set frames $cell [ceral::cell_frame $cell {in out vdd vss}]
    }
    set spans [ceral::core_side core_side_x x $outdir]
    if {[ceral::core_side core_side_y y $outdir] ne $spans} {
        ceral::fail "the switch blocks of X and Y differ in their columns"
    }

    ceral::new_cell $name

    # Stand the straps, the comparator and the rails on the array's top edge
    set strap_y [expr {[dict get $exit top_edge] + 1.38}]
    set yc [expr {$strap_y + $core_comparator_rise}]

    # Place the arrays, X mirrored, and the comparator on the axis
    ceral::place cdac [expr {-$core_gap}] 0 1
    ceral::place cdac $core_gap 0
    ceral::place comparator 0 $yc

    # Place a switch block on each side
    ceral::place core_side_x [expr {-$core_side_x}] $yc
    ceral::place core_side_y $core_side_x $yc 1

    # Run topx and topy from the exits to the comparator inputs
    foreach sign {-1 1} pad_y {9.225 4.215} {
        set exit_x [dict get $exit top x]
        set exit0 [expr {$sign * ($core_gap + $exit_x - 0.3)}]
        set exit1 [expr {$sign * ($core_gap + $exit_x + 0.3)}]
        set riser [expr {$sign * 20.39}]
        ceral::rect m4 [expr {min($exit0, $exit1)}] [expr {[dict get $exit top y] - 0.27}] \
            [expr {max($exit0, $exit1)}] [expr {$strap_y + 0.6}]
        ceral::rect m4 [expr {min($exit0, $exit1, $riser - 0.3)}] $strap_y [expr {max($exit0, $exit1, $riser + 0.3)}] [expr {$strap_y + 0.6}]
        ceral::rect m4 [expr {$riser - 0.3}] $strap_y [expr {$riser + 0.3}] [expr {$yc + $pad_y + 1.0}]
        ceral::rect m2 [expr {$riser - 0.16}] [expr {$yc + $pad_y - 0.37}] [expr {$riser + 0.16}] [expr {$yc + $pad_y + 0.37}]
        ceral::climb $riser [expr {$yc + $pad_y + 0.14}]

        # Take the block's top column down to the strap
        lassign [dict get $spans "top left"] cx low high
        set column [expr {$sign * ($core_side_x - $cx)}]
        ceral::rect m2 [expr {$column - 0.13}] [expr {$strap_y + 0.7}] [expr {$column + 0.13}] [expr {$yc + $low}]
        ceral::via_at via3 $column [expr {$strap_y + 0.3}]
        ceral::rect m3 [expr {$column - 0.21}] [expr {$strap_y + 0.09}] [expr {$column + 0.21}] [expr {$strap_y + 1.31}]
        ceral::via_at via2 $column [expr {$strap_y + 1.1}]
    }

    # Run the shared nets' rails above everything
    set rail_y [expr {$yc + $core_rail_rise}]
    set rails {vss vdd vref vcm s1 s2}
    set west [expr {-$core_edge - 2.3}]
    set east [expr {$core_edge + 2.3}]
    set index 0
    foreach net $rails {
        set y [expr {$rail_y + $index}]
        dict set rail $net $y
        ceral::rect m3 $west [expr {$y - 0.25}] $east [expr {$y + 0.25}]
        ceral::pin $net metal3 $west [expr {$y - 0.25}] [expr {$west + 0.5}] [expr {$y + 0.25}] [ceral::core_port $net]
        incr index
    }
    set top_y [expr {$rail_y + [llength $rails] + 1.0}]

    # Take the blocks' columns up to their rails or to the top as pins
    foreach sign {-1 1} pin {cxp cxn} pre {vref vss} {
        foreach {net target} [list vss vss vdd vdd vcm vcm s1 s1 s2 s2 pre $pre pin $pin] {
            lassign [dict get $spans "$net left"] cx low high
            set x [expr {$sign * ($core_side_x - $cx)}]
            set y0 [expr {$yc + $high}]
            if {[dict exists $rail $target]} {
                set y [dict get $rail $target]
                ceral::rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
                ceral::via_at via2 $x $y
            } else {
                ceral::rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $top_y
                ceral::pin $target metal2 [expr {$x - 0.13}] [expr {$top_y - 0.5}] [expr {$x + 0.13}] $top_y \
                    [ceral::core_port $target]
            }
        }
    }

    # Take the comparator's supplies to the rails and its signals up as pins
    foreach {net x top} {vss -17.96 60.36 vss 17.96 60.36 vdd -18.56 45.49 vdd 18.56 45.49} {
        set y [dict get $rail $net]
        ceral::rect m2 [expr {$x - 0.13}] [expr {$yc + $top - 0.1}] [expr {$x + 0.13}] $y
        ceral::via_at via2 $x $y
    }
    foreach {net x top} {clk -19.16 30.275 outp 22.76 61.615 outn -22.76 60.795} {
        ceral::rect m2 [expr {$x - 0.13}] [expr {$yc + $top - 0.1}] [expr {$x + 0.13}] $top_y
        ceral::pin $net metal2 [expr {$x - 0.13}] [expr {$top_y - 0.5}] [expr {$x + 0.13}] $top_y \
            [ceral::core_port $net]
    }

    ceral::core_drivers $rail_y $frames
    ceral::write_gds $name $outdir
}

# Number the core's ports in the schematic's order

proc ceral::core_port {net} {
    set order {vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn}
    return [expr {[lsearch -exact $order $net] + 1}]
}

# Drivers, the b inputs and the supply straps
#
# A bit's driver output leaves its ring to the left in met1 and rises in met2
# at the gap between two array columns, where no wire of the array runs, to
# the bit's bus, which reaches every gap of its half.

proc ceral::core_drivers {rail_y frames} {
    variable core_gap
    variable core_driver_top
    variable core_driver_cells
    variable core_edge
    set west [expr {-$core_edge - 2.3}]
    set east [expr {$core_edge + 2.3}]

    # Hang every driver from one top edge
    set driver_y [dict create]
    set strap_low $core_driver_top
    dict for {bit cell} $core_driver_cells {
        set frame [dict get $frames $cell]
        set y [expr {$core_driver_top - [dict get $frame top_edge]}]
        dict set driver_y $bit $y
        set strap_low [expr {min($strap_low, $y + [dict get $frame vss y])}]
    }
    set unit [dict get $frames ceral_inverter]

    # Lay the rails under the driver row and under the inverter row
    set yp [expr {$strap_low - 2.58 - 5.0}]
    set rails [dict create vss_d [expr {$strap_low - 1.58}] vref_d [expr {$strap_low - 2.58}] \
        vdd_p [expr {$yp - 3.0}] vss_p [expr {$yp - 4.0}]]
    dict for {key y} $rails {
        ceral::rect m3 $west [expr {$y - 0.25}] $east [expr {$y + 0.25}]
    }

    # Lay the b tracks across the bottom
    set b_y [dict create]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set y [expr {$yp - 7.0 - (9 - $bit) * 0.6}]
        dict set b_y $bit $y
        ceral::rect m1 $west [expr {$y - 0.115}] $east [expr {$y + 0.115}]
        ceral::pin b$bit metal1 $west [expr {$y - 0.115}] [expr {$west + 0.5}] [expr {$y + 0.115}] \
            [ceral::core_port b$bit]
    }

    # Place each bit's drivers at its gap, upper bits on the upper buses
    for {set gap 0} {$gap < 10} {incr gap} {
        set bit [expr {9 - $gap}]
        set cell [dict get $core_driver_cells $bit]
        set frame [dict get $frames $cell]
        set yd [dict get $driver_y $bit]
        set out_y [expr {$yd + [dict get $frame out y]}]
        set in_y [expr {$yd + [dict get $frame in y]}]
        set level [expr {$gap % 5}]
        set bus_y [expr {-0.15 - 2.0 - $level * 1.0 - 0.5}]
        set cell_x [expr {12.3 * $gap + 11.55}]
        foreach side {x y} {
            set riser [expr {$side eq "x" ? -($cell_x + $core_gap) : $cell_x + $core_gap}]
            set origin [expr {$riser + 1.8}]
            ceral::place $cell $origin $yd

            # Rise from the output to the bus and extend the bus to the riser
            ceral::rect m1 [expr {$riser - 0.16}] [expr {$out_y - 0.115}] [expr {$origin - 0.1}] [expr {$out_y + 0.115}]
            ceral::via_at via1 $riser $out_y
            ceral::rect m2 [expr {$riser - 0.16}] $out_y [expr {$riser + 0.16}] [expr {$bus_y + 0.5}]
            ceral::via_at via2 $riser [expr {$bus_y + 0.25}]

            # Tie the supplies down to the rails
            ceral::core_ties $origin $yd $frame [dict get $rails vss_d] [dict get $rails vref_d]

            # Feed the input from b, or on the Y side from an inverter of b
            set drop [expr {$origin - 2.6}]
            ceral::rect m1 [expr {$drop - 0.16}] [expr {$in_y - 0.115}] [expr {$origin - 0.1}] [expr {$in_y + 0.115}]
            ceral::via_at via1 $drop $in_y
            if {$side eq "x"} {
                set low [dict get $b_y $bit]
                ceral::rect m2 [expr {$drop - 0.16}] $low [expr {$drop + 0.16}] $in_y
                ceral::via_at via1 $drop $low
                continue
            }
            set pre_out [expr {$yp + [dict get $unit out y]}]
            set pre_in [expr {$yp + [dict get $unit in y]}]
            ceral::place ceral_inverter $origin $yp
            ceral::rect m2 [expr {$drop - 0.16}] $pre_out [expr {$drop + 0.16}] $in_y
            ceral::rect m1 [expr {$drop - 0.16}] [expr {$pre_out - 0.115}] [expr {$origin - 0.1}] [expr {$pre_out + 0.115}]
            ceral::via_at via1 $drop $pre_out
            ceral::core_ties $origin $yp $unit [dict get $rails vss_p] [dict get $rails vdd_p]
            set feed [expr {$origin - 3.4}]
            set low [dict get $b_y $bit]
            ceral::rect m1 [expr {$feed - 0.16}] [expr {$pre_in - 0.115}] [expr {$origin - 0.1}] [expr {$pre_in + 0.115}]
            ceral::via_at via1 $feed $pre_in
            ceral::rect m2 [expr {$feed - 0.16}] $low [expr {$feed + 0.16}] $pre_in
            ceral::via_at via1 $feed $low
        }
    }

    # Carry the supplies between the rails in met4 at both edges
    set straps [list vss $core_edge vdd [expr {$core_edge + 1.0}] vref [expr {$core_edge + 2.0}]]
    set bottom [expr {[dict get $rails vss_p] - 0.5}]
    set top [expr {$rail_y + 2.5}]
    foreach sign {-1 1} {
        foreach {net offset} $straps {
            set x [expr {$sign * $offset}]
            ceral::rect m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
            ceral::via_at via3 $x [expr {$rail_y + [lsearch -exact {vss vdd vref} $net]}]
        }
        foreach {key net} {vss_d vss vref_d vref vdd_p vdd vss_p vss} {
            ceral::via_at via3 [expr {$sign * [dict get $straps $net]}] [dict get $rails $key]
        }

        # Tie each array's dummy band to the vss strap
        set band [expr {$sign * ($core_gap + 133.705)}]
        ceral::rect m4 [expr {min($band, $sign * ($core_edge - 0.3))}] 60.0 \
            [expr {max($band, $sign * ($core_edge - 0.3))}] 61.0
    }
}

# Tie an inverter's rings to the rails below it

proc ceral::core_ties {origin y frame ground supply} {
    set strap [expr {$y + [dict get $frame vss y]}]
    foreach {offset rail} [list [expr {[dict get $frame vss x] + 1.56}] $ground \
            [expr {[dict get $frame vdd x] + 1.29}] $supply] {
        set x [expr {$origin + $offset}]
        ceral::via_at via1 $x $strap
        ceral::rect m2 [expr {$x - 0.16}] [expr {$rail - 0.2}] [expr {$x + 0.16}] $strap
        ceral::via_at via2 $x $rail
    }
}

# Read a placed cell's top edge and the centres of its labels, in um

proc ceral::cell_frame {cell labels} {
    variable grid
    units internal
    load $cell
    select top cell
    set frame [dict create top_edge [expr {[lindex [box values] 3] * $grid}]]
    foreach label $labels {
        # Start from an empty box, since findlabel leaves the box alone when it finds nothing
        box values 0 0 0 0
        findlabel $label
        lassign [box values] x0 y0 x1 y1
        if {$x0 == $x1 && $y0 == $y1} {
            ceral::fail "cell $cell has no label $label"
        }
        dict set frame $label x [expr {($x0 + $x1) / 2.0 * $grid}]
        dict set frame $label y [expr {($y0 + $y1) / 2.0 * $grid}]
    }
    return $frame
}
