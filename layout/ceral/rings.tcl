# Ceral ring generators

# Guard rings
#
# A ring is tap diffusion around a clear inner rectangle, contacted all round
# in li, with a met1 strap and its port along the bottom side only. Signals
# leave the ring on met1 across the other three sides.

proc ceral::draw_ring {x0 y0 x1 y1 width type net} {
    variable well_margin
    variable track_height
    if {$type eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    if {$type eq "n"} {
        ceral::rect nwell [expr {$ox0 - $well_margin}] [expr {$oy0 - $well_margin}] \
            [expr {$ox1 + $well_margin}] [expr {$oy1 + $well_margin}]
    }

    # Draw the four sides
    ceral::rect $tap $ox0 $oy0 $ox1 $y0
    ceral::rect $tap $ox0 $y1 $ox1 $oy1
    ceral::rect $tap $ox0 $y0 $x0 $y1
    ceral::rect $tap $x1 $y0 $ox1 $y1

    # Contact the centre line in li
    set half [expr {$width / 2.0}]
    set cx0 [expr {$ox0 + $half}]
    set cy0 [expr {$oy0 + $half}]
    set cx1 [expr {$ox1 - $half}]
    set cy1 [expr {$oy1 - $half}]
    foreach {layer h} [list $contact 0.085 li 0.165] {
        ceral::rect $layer [expr {$cx0 - $h}] [expr {$cy0 - $h}] [expr {$cx1 + $h}] [expr {$cy0 + $h}]
        ceral::rect $layer [expr {$cx0 - $h}] [expr {$cy1 - $h}] [expr {$cx1 + $h}] [expr {$cy1 + $h}]
        ceral::rect $layer [expr {$cx0 - $h}] [expr {$cy0 - $h}] [expr {$cx0 + $h}] [expr {$cy1 + $h}]
        ceral::rect $layer [expr {$cx1 - $h}] [expr {$cy0 - $h}] [expr {$cx1 + $h}] [expr {$cy1 + $h}]
    }

    # Strap the bottom side in met1
    ceral::rect mcon [expr {$cx0 + 0.2}] [expr {$cy0 - 0.085}] [expr {$cx1 - 0.2}] [expr {$cy0 + 0.085}]
    ceral::rect m1 [expr {$cx0 + 0.14}] [expr {$cy0 - $track_height / 2.0}] \
        [expr {$cx1 - 0.14}] [expr {$cy0 + $track_height / 2.0}]
    return [dict create left $ox0 bottom $oy0 right $ox1 top $oy1 strap_y $cy0 strap_x [expr {$cx0 + 0.14}]]
}

proc ceral::ring_around {row width type} {
    variable ring_clearance
    return [ceral::draw_ring \
        [expr {[dict get $row track_left] - $ring_clearance}] \
        [expr {[dict get $row bottom] - $ring_clearance}] \
        [expr {[dict get $row track_right] + $ring_clearance}] \
        [expr {[dict get $row top] + $ring_clearance}] $width $type tap]
}

proc ceral::check_ring_width {width} {
    ceral::check_size "ring width" $width 0.41
}

proc ceral::ring_cell {name type inner_width inner_height width outdir} {
    ceral::check_cell_name $name
    ceral::check_size "inner width" $inner_width 1.0
    ceral::check_size "inner height" $inner_height 1.0
    ceral::check_ring_width $width

    ceral::new_cell $name
    set ring [ceral::draw_ring 0 0 $inner_width $inner_height $width $type tap]
    ceral::ring_pin tap $ring 1
    ceral::write_gds $name $outdir

    set text "* $name, written by the ceral package from its parameters\n"
    append text ".subckt $name tap\n.ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}

proc ceral::ptap_ring {name inner_width inner_height width outdir} {
    ceral::ring_cell $name p $inner_width $inner_height $width $outdir
}

proc ceral::nwell_ring {name inner_width inner_height width outdir} {
    ceral::ring_cell $name n $inner_width $inner_height $width $outdir
}
