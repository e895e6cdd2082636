# Ceral comparator generators

# Blocks and channels
#
# A block is a stack of rows inside one guard ring, centred on x = 0. Each row
# holds one or more strips side by side, and each strip is one diffusion drawn
# by draw_row. Every met1 track and gate bar of a strip is a line that runs
# out of the block to a met2 column of its net, in a channel to the left or
# right of every block, or in both. Lines stay at their own height and columns
# stand apart, so a line only meets its own column, where a via1 joins them.

namespace eval ceral {
    variable strip_gap 1.0
    variable row_space 0.6
    variable block_space 1.5
    variable channel_margin 1.0
    variable column_pitch 0.6
    variable column_width 0.26
    variable via1_size 0.26
    variable line_reach 0.16
}

# Give a strip's width from its gate count and length

proc ceral::strip_width {spec} {
    variable region_width
    set pitch [expr {[dict get $spec length] + $region_width}]
    return [expr {[llength [dict get $spec gates]] * $pitch + $region_width}]
}

# Draw one strip at (x0, y0) and return its lines

proc ceral::draw_strip {x0 y0 spec} {
    set top_net [dict get $spec top]
    set bottom_net [dict get $spec bottom]
    set row [ceral::draw_row $x0 $y0 [dict get $spec device] [dict get $spec width] [dict get $spec length] \
        [dict get $spec gates] [dict get $spec regions] [dict get $spec tracks] $top_net $bottom_net]
    set lines {}
    dict for {key y} [dict get $row tracks] {
        switch -- $key {
            gate_top { set net $top_net }
            gate_bottom { set net $bottom_net }
            default { set net $key }
        }
        lappend lines [list $net $y [dict get $row track_left] [dict get $row track_right]]
    }
    dict set row lines $lines
    return $row
}

# Draw a block of rows from y0 upward inside one ring

proc ceral::draw_block {y0 rows ring type net} {
    variable strip_gap
    variable row_space
    variable bar_gap
    variable bar_height
    variable ring_clearance

    set margin [expr {$bar_gap + $bar_height}]
    set y [expr {$y0 + $ring + $ring_clearance + $margin}]
    set lines {}
    set left 0.0
    set right 0.0
    foreach strips $rows {

        # Centre the strips of a row on x = 0
        set total [expr {$strip_gap * ([llength $strips] - 1)}]
        set height 0.0
        foreach spec $strips {
            set total [expr {$total + [ceral::strip_width $spec]}]
            set height [expr {max($height, [dict get $spec width])}]
        }
        set x [ceral::snap_up [expr {-$total / 2.0}]]
        foreach spec $strips {
            set row [ceral::draw_strip $x $y $spec]
            lappend lines {*}[dict get $row lines]
            set left [expr {min($left, [dict get $row track_left])}]
            set right [expr {max($right, [dict get $row track_right])}]
            set x [ceral::snap_up [expr {$x + [ceral::strip_width $spec] + $strip_gap}]]
        }
        set y [ceral::snap_up [expr {$y + $height + 2 * $margin + $row_space}]]
    }

    # Close the ring around every row and run its strap out too
    set extent [dict create track_left $left track_right $right \
        bottom [expr {$y0 + $ring + $ring_clearance}] top [expr {$y - $row_space - $margin}]]
    set ring_box [ceral::ring_around $extent $ring $type]
    set strap_right [expr {[dict get $ring_box right] - $ring / 2.0 - 0.14}]
    lappend lines [list $net [dict get $ring_box strap_y] [dict get $ring_box strap_x] $strap_right]
    dict set ring_box lines $lines
    return $ring_box
}

# Find the x of a net's column on one side

proc ceral::column_x {edge index side} {
    variable column_pitch
    set offset [expr {$edge + $index * $column_pitch}]
    if {$side eq "left"} {
        return [expr {-$offset}]
    }
    return $offset
}

# Run every line to its columns and draw the columns
#
# columns maps a net to {side index}, where side is left, right or both.
# Returns a dict from net to its column's x and y span on each side.

proc ceral::route_channels {lines columns edge} {
    variable column_width
    variable via1_size
    variable line_reach
    variable track_height
    set half_line [expr {$track_height / 2.0}]
    set half_via [expr {$via1_size / 2.0}]
    set spans [dict create]

    foreach line $lines {
        lassign $line net y x0 x1
        if {![dict exists $columns $net]} {
            ceral::fail "net '$net' has a line but no column"
        }
        lassign [dict get $columns $net] side index
        set sides [expr {$side eq "both" ? {left right} : [list $side]}]
        foreach each $sides {
            set cx [ceral::column_x $edge $index $each]
            if {$each eq "left"} {
                ceral::rect m1 [expr {$cx - $line_reach}] [expr {$y - $half_line}] $x0 [expr {$y + $half_line}]
            } else {
                ceral::rect m1 $x1 [expr {$y - $half_line}] [expr {$cx + $line_reach}] [expr {$y + $half_line}]
            }
            ceral::rect m1 [expr {$cx - $line_reach}] [expr {$y - $half_via}] [expr {$cx + $line_reach}] [expr {$y + $half_via}]
            ceral::rect via1 [expr {$cx - $half_via}] [expr {$y - $half_via}] [expr {$cx + $half_via}] [expr {$y + $half_via}]
            set key "$net $each"
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] _ low high
                dict set spans $key [list $cx [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set spans $key [list $cx $y $y]
            }
        }
    }

    # Draw each column past its last via
    dict for {key span} $spans {
        lassign $span cx low high
        set half [expr {$column_width / 2.0}]
        ceral::rect m2 [expr {$cx - $half}] [expr {$low - 0.2}] [expr {$cx + $half}] [expr {$high + 0.2}]
    }
    return $spans
}

# Label a net on its column, as a port when index is given

proc ceral::column_label {spans net side {index ""}} {
    variable column_width
    lassign [dict get $spans "$net $side"] cx low high
    set half [expr {$column_width / 2.0}]
    set x0 [expr {$cx - $half}]
    set x1 [expr {$cx + $half}]
    set y0 [expr {$low - 0.2}]
    set y1 [expr {$y0 + 0.3}]
    if {$index eq ""} {
        box values [ceral::to_grid $x0] [ceral::to_grid $y0] [ceral::to_grid $x1] [ceral::to_grid $y1]
        label $net FreeSans 0.2um 0 0 0 c metal2
    } else {
        ceral::pin $net metal2 $x0 $y0 $x1 $y1 $index
    }
}

# StrongARM comparator
#
# The input stage is a clocked tail row under the interdigitated input pair.
# The cross-coupled NMOS have separate sources (p and q), so they are two
# strips, the second drawn as the first turned through 180 degrees. The
# cross-coupled PMOS are an interdigitated pair with the reset devices above
# them, and the inverters and NOR latch sit on top. Nets of the inp half run
# to the left channel and nets of the inn half to the right, so each pair of
# nodes sees mirrored wiring.

namespace eval ceral {
    variable comparator_sizes {
        tail {nfet 1.0 2.0 4}
        pair {nfet 4.0 0.5 16}
        ncross {nfet 2.0 0.5 4}
        pcross {pfet 2.0 0.5 4}
        reset {pfet 1.5 0.15}
        logic_n {nfet 1.5 0.15}
        logic_p {pfet 3.0 0.15}
    }
    variable comparator_ring 0.5
}

# Describe one strip

proc ceral::strip {device width length gates regions tracks top bottom} {
    return [dict create device $device width $width length $length gates $gates regions $regions \
        tracks $tracks top $top bottom $bottom]
}

# Describe a matched strip of units, as diff_pair and mirror build them

proc ceral::unit_strip {device width length units drains gate_of dummies tied tracks top bottom} {
    lassign [ceral::unit_row $units $drains $gate_of $dummies $tied] gates regions
    return [ceral::strip $device $width $length $gates $regions $tracks $top $bottom]
}

# Describe the input stage's rows

proc ceral::stage_rows {} {
    variable comparator_sizes
    lassign [dict get $comparator_sizes tail] device width length fingers
    set gates [list dummy:vss {*}[lrepeat $fingers clk] dummy:vss]
    set regions {vss vss}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend regions [expr {$i % 2 ? "vss" : "tail"}]
    }
    lappend regions vss
    set tail [ceral::strip $device $width $length $gates $regions {tail vss} clk ""]

    lassign [dict get $comparator_sizes pair] device width length fingers
    set pair [ceral::unit_strip $device $width $length [ceral::pair_units $fingers ABBA] \
        {A p B q} {A inp B inn} 2 tail {p tail q} inp inn]
    return [list [list $tail] [list $pair]]
}

# Describe the latch's rows

proc ceral::latch_rows {} {
    variable comparator_sizes

    # Cross-coupled NMOS, two strips of separate sources
    lassign [dict get $comparator_sizes ncross] device width length fingers
    set units [lrepeat [expr {$fingers / 2}] A]
    set left [ceral::unit_strip $device $width $length $units {A x} {A y} 1 p {x p} y ""]
    set right [ceral::unit_strip $device $width $length $units {A y} {A x} 1 q {q y} "" x]
    set ncross [list [list $left $right]]

    # Cross-coupled PMOS and the reset devices
    lassign [dict get $comparator_sizes pcross] device width length fingers
    set pcross [ceral::unit_strip $device $width $length [ceral::pair_units $fingers ABBA] \
        {A x B y} {A y B x} 1 vdd {x vdd y} y x]
    # Give each reset device its own strip, mirrored, so both nodes sit alike under the clock bar
    lassign [dict get $comparator_sizes reset] device width length
    set reset_rows {}
    foreach {left right} {p q x y} {
        lappend reset_rows [list \
            [ceral::strip $device $width $length [list dummy:$left clk dummy:vdd] [list $left $left vdd vdd] \
                [list $left vdd] clk ""] \
            [ceral::strip $device $width $length [list dummy:vdd clk dummy:$right] [list vdd vdd $right $right] \
                [list $right vdd] clk ""]]
    }
    set pmos [list [list $pcross] {*}$reset_rows]

    # Inverters and NOR latch, PMOS then NMOS
    lassign [dict get $comparator_sizes logic_p] device width length
    set logic_p [list \
        [list [ceral::strip $device $width $length {dummy:xb x y dummy:yb} {xb xb vdd yb yb} {xb vdd yb} x y]] \
        [list [ceral::strip $device $width $length {dummy:outn xb outp dummy:vdd} {outn outn n2 vdd vdd} \
            {outn vdd} xb outp]] \
        [list [ceral::strip $device $width $length {dummy:outp yb outn dummy:vdd} {outp outp n1 vdd vdd} \
            {outp vdd} yb outn]]]
    lassign [dict get $comparator_sizes logic_n] device width length
    set logic_n [list \
        [list [ceral::strip $device $width $length {dummy:xb x y dummy:yb} {xb xb vss yb yb} {xb vss yb} x y]] \
        [list [ceral::strip $device $width $length {dummy:outn xb yb dummy:outp} {outn outn vss outp outp} \
            {outn vss outp} xb yb]] \
        [list [ceral::strip $device $width $length {dummy:outn outp outn dummy:outp} {outn outn vss outp outp} \
            {outn vss outp} outp outn]]]
    return [list $ncross $pmos $logic_p $logic_n]
}

# Stack the blocks and return their lines and widest extent

proc ceral::stack_blocks {blocks} {
    variable comparator_ring
    variable block_space
    variable well_margin
    set y 0.0
    set lines {}
    set edge 0.0
    foreach {rows type net} $blocks {
        set ring_box [ceral::draw_block $y $rows $comparator_ring $type $net]
        lappend lines {*}[dict get $ring_box lines]
        set edge [expr {max($edge, -[dict get $ring_box left], [dict get $ring_box right])}]
        set y [ceral::snap_up [expr {[dict get $ring_box top] + $well_margin + $block_space}]]
    }
    return [list $lines [expr {$edge + $well_margin}]]
}

# Draw the input stage alone, for the noise bench

proc ceral::comparator_stage {name outdir} {
    variable channel_margin
    ceral::check_cell_name $name
    ceral::new_cell $name
    lassign [ceral::stack_blocks [list [ceral::stage_rows] p vss]] lines edge
    set columns {vss {both 0} clk {both 1} tail {both 2} inp {left 3} inn {right 3} p {left 4} q {right 4}}
    set spans [ceral::route_channels $lines $columns [expr {$edge + $channel_margin}]]
    set index 1
    foreach {net side} {inp left inn right clk left p left q right vss left} {
        ceral::column_label $spans $net $side $index
        incr index
    }
    ceral::write_gds $name $outdir
}

# Draw the whole comparator

proc ceral::comparator {name outdir} {
    variable channel_margin
    ceral::check_cell_name $name
    ceral::new_cell $name
    lassign [ceral::latch_rows] ncross pmos logic_p logic_n
    set blocks [list [ceral::stage_rows] p vss $ncross p vss $pmos n vdd $logic_p n vdd $logic_n p vss]
    lassign [ceral::stack_blocks $blocks] lines edge
    set columns {
        vss {both 0} vdd {both 1} clk {both 2} tail {both 3}
        inp {left 4} inn {right 4} p {left 5} q {right 5} x {left 6} y {right 6}
        xb {left 7} yb {right 7} outn {left 8} outp {right 8}
    }
    set spans [ceral::route_channels $lines $columns [expr {$edge + $channel_margin}]]
    set index 1
    foreach {net side} {inp left inn right clk left outp right outn left vdd left vss left} {
        ceral::column_label $spans $net $side $index
        incr index
    }
    foreach {net side} {p left q right x left y right} {
        ceral::column_label $spans $net $side
    }
    ceral::write_gds $name $outdir
}
