# Ceral folded-cascode buffer generator

# Folded-cascode first stage with a common-source output stage
#
# The NMOS block holds, from the bottom, the second stage's sink, the tail and
# the bias branches, the input pair, the cascode mirror's lower devices, its
# cascodes and the long diode pair that biases them. The PMOS block above holds
# the PMOS cascodes, one strip of the folding sources with their reference, the
# long diode that biases the PMOS cascodes, and the second stage. Where a row
# holds two strips, the left strip's nets run to the left channel and the
# right strip's to the right, and the nets that both strips share (rail, gate
# bar) sit at the same height in each. The nulling resistor and the Miller
# capacitor are those of vbuf.

namespace eval ceral {
    variable folded_sizes {
        bias {nfet 1.5 1.0 1}
        sink 1:24
        tail 1:2
        pair {nfet 4.0 2.0 8 2}
        mirror {nfet 1.5 2.0 2}
        ncascode {nfet 2.0 0.5 2 1}
        ndiode {nfet 1.0 20.0}
        pcascode {pfet 2.0 0.5 2 1}
        sources {pfet 2.2 4.0 1}
        pdiode {pfet 1.0 20.0}
        stage {pfet 2.0 0.5 20 1}
        miller 28.0
        nulling 34.0
    }
}

# Describe a strip of units whose gates all sit on one net

proc ceral::gate_strip {device width length units drains gate dummies tied tracks} {
    set gate_of {}
    foreach unit [lsort -unique $units] {
        dict set gate_of $unit $gate
    }
    return [ceral::unit_strip $device $width $length $units $drains $gate_of $dummies $tied $tracks $gate ""]
}

# Describe a cascode strip of units between its source and drain

proc ceral::cascode_strip {spec drain source gate} {
    lassign $spec device width length units dummies
    return [ceral::gate_strip $device $width $length [lrepeat $units C] [list C $drain] $gate $dummies \
        $source [list $drain $source]]
}

# Describe the NMOS and PMOS rows, bottom row first

proc ceral::folded_rows {} {
    variable folded_sizes

    # Bias mirror, tail and the branches that feed the PMOS bias
    lassign [dict get $folded_sizes bias] device width length dummies
    set sink [ceral::mirror_strip $device $width $length [dict get $folded_sizes sink] $dummies \
        ibias out vss {ibias out vss}]
    set tail [ceral::mirror_strip $device $width $length [dict get $folded_sizes tail] $dummies \
        ibias tail vss {ibias tail vss}]
    set branches [ceral::gate_strip $device $width $length {P Q} {P vp Q vpc} ibias $dummies vss {vp vpc vss}]

    # Input pair, folding into fy on the vin side and fx on the fb side
    lassign [dict get $folded_sizes pair] device width length fingers dummies
    set pair [ceral::unit_strip $device $width $length [ceral::pair_units $fingers ABBA] \
        {A fy B fx} {A vin B fb} $dummies tail {fy tail fx} vin fb]

    # Cascode mirror, its cascodes and their bias
    lassign [dict get $folded_sizes mirror] device width length dummies
    set mirror [ceral::gate_strip $device $width $length {X Y Y X} {X cx Y cy} x $dummies vss {cx cy vss}]
    set ncascode [dict get $folded_sizes ncascode]
    set ncascode_x [ceral::cascode_strip $ncascode x cx vnc]
    set ncascode_y [ceral::cascode_strip $ncascode y cy vnc]

    # Stack the NMOS bias diode as two gates in series on one diffusion
    # Each end dummy is tied to the region beside it, vss on the left and vnc on the right.
    lassign [dict get $folded_sizes ndiode] device width length
    set ndiode [ceral::strip $device $width $length {dummy:vss vnc vnc dummy:vnc} {vss vss ncm vnc vnc} \
        {vnc vss} vnc ""]

    # PMOS cascodes, folding sources and their bias
    set pcascode [dict get $folded_sizes pcascode]
    set pcascode_x [ceral::cascode_strip $pcascode x fx vpc]
    set pcascode_y [ceral::cascode_strip $pcascode y fy vpc]

    # Centre the reference pair and the vnc feed, and give fx and fy one centroid
    lassign [dict get $folded_sizes sources] device width length dummies
    set sources [ceral::gate_strip $device $width $length {P X Y Y N X X Y P} {P vp X fx Y fy N vnc} vp \
        $dummies vdd {fx fy vp vnc vdd}]

    lassign [dict get $folded_sizes pdiode] device width length
    set pdiode [ceral::gate_strip $device $width $length {V} {V vpc} vpc 1 vdd {vpc vdd}]

    lassign [dict get $folded_sizes stage] device width length units dummies
    set stage [ceral::unit_strip $device $width $length [lrepeat $units A] \
        {A out} {A y} $dummies vdd {out vdd} y ""]

    set nmos [list [list $sink] [list $tail $branches] [list $pair] [list $mirror] \
        [list $ncascode_x $ncascode_y] [list $ndiode]]
    set pmos [list [list $pcascode_x $pcascode_y] [list $sources] [list $pdiode] [list $stage]]
    return [list $nmos $pmos]
}

proc ceral::vbuf_fc {name outdir} {
    variable folded_sizes
    variable channel_margin
    ceral::check_cell_name $name
    ceral::new_cell $name

    # Stack the NMOS and PMOS blocks and route their lines
    lassign [ceral::folded_rows] nmos pmos
    lassign [ceral::stack_blocks [list $nmos p vss $pmos n vdd]] lines edge
    lappend lines {*}[ceral::buffer_resistor [dict get $folded_sizes nulling]]
    set columns {
        vss {both 0} vdd {both 1}
        ibias {left 2} tail {left 3} vin {left 4} fx {left 5} cx {left 6} x {left 7}
        out {right 2} fb {right 3} fy {right 4} cy {right 5} y {right 6} vnc {right 7}
        vp {right 8} vpc {right 9} yz {right 10}
    }
    set column_edge [expr {$edge + $channel_margin}]
    set spans [ceral::route_channels $lines $columns $column_edge]

    # Place the Miller capacitor and label the nets
    ceral::place_miller $spans $column_edge 11 [dict get $folded_sizes miller]
    ceral::label_buffer $spans {
        tail left fx left cx left x left fy right cy right y right vnc right vp right vpc right yz right
    }
    ceral::write_gds $name $outdir
}
