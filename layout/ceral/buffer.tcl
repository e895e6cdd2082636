# Ceral VCM buffer generator

# Two-stage Miller op-amp
#
# The NMOS block holds the bias mirror's sink row, its tail row and the input
# pair, and the PMOS block above it the load mirror and the second stage. Every
# row is a matched strip with end dummies, described by the same unit rows as
# ceral::diff_pair and ceral::mirror. The two bias strips share the gate net
# ibias, so both reference units sit in parallel on the bias input. Nets of the
# first stage's diode side run to the left channel and those of its output
# side to the right. The nulling resistor lies under the NMOS block as two
# p+ poly segments joined at their left ends, from y to yz, and the Miller
# capacitor stands right of the right channel, its bottom plate on out and its
# top plate on yz.

namespace eval ceral {
    variable buffer_sizes {
        bias {nfet 1.5 1.0 1}
        tail 1:2
        sink 1:24
        pair {nfet 4.0 2.0 8 2}
        load {pfet 2.0 2.0 2:2 1}
        stage {pfet 2.0 0.5 20 1}
        miller 24.0
        nulling 34.0
    }
    variable resistor_width 0.35
    variable resistor_end 2.16
    variable resistor_pitch 1.0
    variable resistor_clearance 1.5
    variable buffer_cap_gap 3.0
}

# Describe a mirror strip whose gates all sit on the reference net

proc ceral::mirror_strip {device width length ratio dummies reference output tied tracks} {
    return [ceral::unit_strip $device $width $length [ceral::mirror_units $ratio] \
        [list R $reference O $output] [list R $reference O $reference] $dummies $tied $tracks $reference ""]
}

# Describe the NMOS and PMOS rows, bottom row first

proc ceral::buffer_rows {} {
    variable buffer_sizes
    lassign [dict get $buffer_sizes bias] device width length dummies
    set sink [ceral::mirror_strip $device $width $length [dict get $buffer_sizes sink] $dummies \
        ibias out vss {ibias out vss}]
    set tail [ceral::mirror_strip $device $width $length [dict get $buffer_sizes tail] $dummies \
        ibias tail vss {ibias tail vss}]

    lassign [dict get $buffer_sizes pair] device width length fingers dummies
    set pair [ceral::unit_strip $device $width $length [ceral::pair_units $fingers ABBA] \
        {A y B x} {A vin B fb} $dummies tail {y tail x} vin fb]

    lassign [dict get $buffer_sizes load] device width length ratio dummies
    set load [ceral::mirror_strip $device $width $length $ratio $dummies x y vdd {x y vdd}]

    lassign [dict get $buffer_sizes stage] device width length units dummies
    set stage [ceral::unit_strip $device $width $length [lrepeat $units A] \
        {A out} {A y} $dummies vdd {out vdd} y ""]

    return [list [list [list $sink] [list $tail] [list $pair]] [list [list $load] [list $stage]]]
}

# Draw the nulling resistor under the block stack and return its lines
# Each segment is a sky130_fd_pr__res_xhigh_po_0p35 body with an xpc contact
# region at each end. The left ends are joined in li, and the right ends reach
# met1 lines that run to the right channel.

proc ceral::buffer_resistor {length} {
    variable resistor_width
    variable resistor_end
    variable resistor_pitch
    variable resistor_clearance
    variable track_height
    set half [expr {$length / 2.0}]
    set top [expr {-$resistor_clearance}]
    set lines {}
    foreach net {yz y} index {0 1} {
        set y1 [expr {$top - $index * $resistor_pitch}]
        set y0 [expr {$y1 - $resistor_width}]
        ceral::rect xpres [expr {-$half}] $y0 $half $y1
        ceral::rect xpc [expr {-$half - $resistor_end}] $y0 [expr {-$half}] $y1
        ceral::rect xpc $half $y0 [expr {$half + $resistor_end}] $y1

        # Tap the right end onto a met1 line
        set cy [expr {($y0 + $y1) / 2.0}]
        set cx [expr {$half + $resistor_end / 2.0}]
        ceral::rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        set x1 [expr {$half + $resistor_end}]
        ceral::rect m1 [expr {$cx - 0.2}] [expr {$cy - $track_height / 2.0}] $x1 [expr {$cy + $track_height / 2.0}]
        lappend lines [list $net $cy [expr {$cx - 0.2}] $x1]
    }

    # Join the left ends in li
    set low [expr {$top - $resistor_pitch - $resistor_width}]
    ceral::rect li [expr {-$half - $resistor_end + 0.5}] $low [expr {-$half - 0.5}] $top
    return $lines
}

# Draw the Miller capacitor at (x, y) and tie its plates to the columns

proc ceral::buffer_miller {spans x y side} {
    variable m3_around_capm
    variable mimcc_inset
    ceral::draw_mim $x $y $side

    # Run the bottom plate to out in met3, low on the plate
    lassign [dict get $spans "out right"] cx low high
    set strap_y [expr {$low + 0.6}]
    ceral::via_at via2 $cx $strap_y
    ceral::rect m3 [expr {$cx - 0.21}] [expr {$strap_y - 0.21}] [expr {$x - $m3_around_capm + 0.5}] \
        [expr {$strap_y + 0.21}]

    # Run the top plate to yz in met4, from a step above the resistor's line
    lassign [dict get $spans "yz right"] cx low high
    set climb_y [expr {$high + 0.6}]
    ceral::rect m2 [expr {$cx - 0.13}] $high [expr {$cx + 0.13}] [expr {$climb_y + 0.21}]
    ceral::climb $cx $climb_y
    set m4_y [expr {$climb_y + 0.6}]
    ceral::rect m4 [expr {$cx - 0.21}] [expr {$m4_y - 0.3}] [expr {$x + $mimcc_inset + 0.5}] [expr {$m4_y + 0.3}]
    return [list $strap_y $m4_y]
}

# Place the Miller capacitor right of a channel column, from just under the resistor

proc ceral::place_miller {spans column_edge index side} {
    variable buffer_cap_gap
    set cap_x [ceral::snap_up [expr {[ceral::column_x $column_edge $index right] + $buffer_cap_gap}]]
    lassign [dict get $spans "yz right"] _ yz_low _
    set cap_y [ceral::snap_up [expr {$yz_low - 1.0}]]
    lassign [ceral::buffer_miller $spans $cap_x $cap_y $side] bottom_y top_y
    if {$bottom_y < $cap_y + 0.5 || $top_y > $cap_y + $side - 0.5} {
        ceral::fail "the Miller capacitor's straps miss its plates"
    }
}

# Label a buffer's ports in the subcircuit's order, then its inner nets

proc ceral::label_buffer {spans inner} {
    set index 1
    foreach {net side} {vdd left vss left ibias left vin left fb right out right} {
        ceral::column_label $spans $net $side $index
        incr index
    }
    foreach {net side} $inner {
        ceral::column_label $spans $net $side
    }
}

proc ceral::vbuf {name outdir} {
    variable buffer_sizes
    variable channel_margin
    ceral::check_cell_name $name
    ceral::new_cell $name

    # Stack the NMOS and PMOS blocks and route their lines
    lassign [ceral::buffer_rows] nmos pmos
    lassign [ceral::stack_blocks [list $nmos p vss $pmos n vdd]] lines edge
    lappend lines {*}[ceral::buffer_resistor [dict get $buffer_sizes nulling]]
    set columns {
        vss {both 0} vdd {both 1}
        ibias {left 2} tail {left 3} vin {left 4} x {left 5}
        out {right 2} y {right 3} fb {right 4} yz {right 5}
    }
    set column_edge [expr {$edge + $channel_margin}]
    set spans [ceral::route_channels $lines $columns $column_edge]

    # Place the Miller capacitor and label the nets
    ceral::place_miller $spans $column_edge 6 [dict get $buffer_sizes miller]
    ceral::label_buffer $spans {tail left x left y right yz right}
    ceral::write_gds $name $outdir
}
