# Ceral transistor generators

# Transistor rows
#
# A row is one diffusion strip crossed by vertical gates. Each source or
# drain region holds a contact column in li, tapped onto a met1 track of its
# net that runs along the row over the diffusion. Gates of the top net rise
# to a poly bar above the row and gates of the bottom net fall to one below,
# each bar strapped in li and met1. Dummy gates are tied to the region beside
# them through a poly pad and li on the side away from their neighbour's bar.

namespace eval ceral {
    variable gate_overhang 0.13
    variable region_width 0.36
    variable bar_gap 0.34
    variable bar_height 0.33
    variable track_height 0.23
    variable track_space 0.14
    variable ring_clearance 0.5
    variable well_margin 0.2
}

proc ceral::device_layers {device} {
    switch -- $device {
        nfet {
            return {diff ndiff contact ndc gate nfet model sky130_fd_pr__nfet_01v8 well p}
        }
        nfet_lvt {
            return {diff ndiff contact ndc gate nfetlvt model sky130_fd_pr__nfet_01v8_lvt well p}
        }
        pfet {
            return {diff pdiff contact pdc gate pfet model sky130_fd_pr__pfet_01v8 well n}
        }
        pfet_lvt {
            return {diff pdiff contact pdc gate pfetlvt model sky130_fd_pr__pfet_01v8_lvt well n}
        }
        default {
            ceral::fail "device '$device' must be nfet, nfet_lvt, pfet or pfet_lvt"
        }
    }
}

proc ceral::check_size {name value minimum} {
    ceral::check_number $name $value
    if {$value < $minimum} {
        ceral::fail "$name $value um is under the minimum of $minimum um"
    }
    ceral::check_grid $name $value
}

proc ceral::check_grid {name value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        ceral::fail "$name $value um is off the $grid um grid"
    }
}

proc ceral::range {from to} {
    set values {}
    for {set i $from} {$i < $to} {incr i} { lappend values $i }
    return $values
}

proc ceral::track_pitch {} {
    variable track_height
    variable track_space
    return [expr {$track_height + $track_space}]
}

# Draw a row at (x0, y0), returns a dict of its extent and track places

proc ceral::draw_row {x0 y0 device width length gates regions tracks top_net bottom_net} {
    variable gate_overhang
    variable region_width
    variable bar_gap
    variable bar_height
    variable track_height

    set layers [ceral::device_layers $device]
    set count [llength $gates]
    set pitch [expr {$length + $region_width}]
    set right [expr {$x0 + $count * $pitch + $region_width}]
    set top [expr {$y0 + $width}]

    # Draw the diffusion and the contact columns
    ceral::rect [dict get $layers diff] $x0 $y0 $right $top
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        set xc [expr {$x0 + $i * $pitch + $region_width / 2.0}]
        lappend centres $xc
        ceral::rect [dict get $layers contact] [expr {$xc - 0.085}] [expr {$y0 + 0.06}] \
            [expr {$xc + 0.085}] [expr {$top - 0.06}]
        ceral::rect li [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$top + 0.02}]
    }

    # Place the met1 tracks over the diffusion
    set track_count [llength $tracks]
    set span [expr {$width - 0.2}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        set ty [expr {$top - 0.1 - ($index + 0.5) * $span / $track_count}]
        dict set track_y $net $ty
        incr index
    }
    if {$track_count > 0 && $span / $track_count < [ceral::track_pitch] - 1e-9} {
        ceral::fail "width $width um is too narrow for $track_count met1 tracks"
    }

    # Tap each region onto its net's track
    for {set i 0} {$i <= $count} {incr i} {
        set net [lindex $regions $i]
        if {![dict exists $track_y $net]} continue
        set xc [lindex $centres $i]
        set ty [dict get $track_y $net]
        ceral::rect mcon [expr {$xc - 0.085}] [expr {$ty - 0.085}] [expr {$xc + 0.085}] [expr {$ty + 0.085}]
    }
    set track_left [expr {$x0 - 0.1}]
    set track_right [expr {$right + 0.1}]
    foreach net $tracks {
        set ty [dict get $track_y $net]
        ceral::rect m1 $track_left [expr {$ty - $track_height / 2.0}] $track_right [expr {$ty + $track_height / 2.0}]
    }

    # Draw the gates, reaching their bar or pad
    set bar_top_y0 [expr {$top + $bar_gap}]
    set bar_bottom_y1 [expr {$y0 - $bar_gap}]
    set bar_x [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $gates $i]
        set gx [expr {$x0 + $region_width + $i * $pitch}]
        set low [expr {$y0 - $gate_overhang}]
        set high [expr {$top + $gate_overhang}]
        if {$net eq $top_net} {
            set high [expr {$bar_top_y0 + $bar_height}]
            dict lappend bar_x top $gx
        } elseif {$net eq $bottom_net} {
            set low [expr {$bar_bottom_y1 - $bar_height}]
            dict lappend bar_x bottom $gx
        }
        ceral::rect [dict get $layers gate] $gx $y0 [expr {$gx + $length}] $top
        ceral::rect poly $gx $low [expr {$gx + $length}] $y0
        ceral::rect poly $gx $top [expr {$gx + $length}] $high
    }

    # Strap each bar in poly, li and met1
    foreach side {top bottom} {
        if {![dict exists $bar_x $side]} continue
        set xs [dict get $bar_x $side]
        set bx0 [lindex $xs 0]
        set bx1 [expr {[lindex $xs end] + $length}]
        if {$side eq "top"} {
            set by0 $bar_top_y0
        } else {
            set by0 [expr {$bar_bottom_y1 - $bar_height}]
        }
        set by1 [expr {$by0 + $bar_height}]
        set cy [expr {($by0 + $by1) / 2.0}]
        set pad [expr {max(0.0, (0.33 - $length) / 2.0)}]
        ceral::rect poly [expr {$bx0 - $pad}] $by0 [expr {$bx1 + $pad}] $by1
        foreach gx $xs {
            set gc [expr {$gx + $length / 2.0}]
            ceral::rect pc [expr {$gc - 0.085}] [expr {$cy - 0.085}] [expr {$gc + 0.085}] [expr {$cy + 0.085}]
            ceral::rect mcon [expr {$gc - 0.085}] [expr {$cy - 0.085}] [expr {$gc + 0.085}] [expr {$cy + 0.085}]
        }
        set first [expr {[lindex $xs 0] + $length / 2.0}]
        set last [expr {[lindex $xs end] + $length / 2.0}]
        ceral::rect li [expr {$first - 0.165}] [expr {$cy - 0.085}] [expr {$last + 0.165}] [expr {$cy + 0.085}]
        ceral::rect m1 $track_left [expr {$cy - $track_height / 2.0}] $track_right [expr {$cy + $track_height / 2.0}]
        dict set track_y gate_$side $cy
    }

    # Tie the dummy gates at each end to the first active region
    set active {}
    for {set i 0} {$i < $count} {incr i} {
        if {![string match dummy:* [lindex $gates $i]]} { lappend active $i }
    }
    if {[llength $active] == 0} {
        ceral::fail "a row needs at least one active gate"
    }
    set first_active [lindex $active 0]
    set last_active [lindex $active end]
    set pad [expr {max(0.0, (0.33 - $length) / 2.0)}]
    foreach end {left right} {
        if {$end eq "left"} {
            set dummies [ceral::range 0 $first_active]
            set regions_tied [ceral::range 0 [expr {$first_active + 1}]]
            set neighbour [lindex $gates $first_active]
        } else {
            set dummies [ceral::range [expr {$last_active + 1}] $count]
            set regions_tied [ceral::range [expr {$last_active + 1}] [expr {$count + 1}]]
            set neighbour [lindex $gates $last_active]
        }
        if {[llength $dummies] == 0} continue

        # Face the pads away from the neighbour's bar
        if {$neighbour eq $bottom_net} {
            set py0 $bar_top_y0
        } else {
            set py0 [expr {$bar_bottom_y1 - $bar_height}]
        }
        set py1 [expr {$py0 + $bar_height}]
        set cy [expr {($py0 + $py1) / 2.0}]
        set band_x0 [expr {[lindex $centres [lindex $regions_tied 0]] - 0.085}]
        set band_x1 [expr {[lindex $centres [lindex $regions_tied end]] + 0.085}]
        foreach i $dummies {
            set gx [expr {$x0 + $region_width + $i * $pitch}]
            set gc [expr {$gx + $length / 2.0}]
            if {$py0 > $top} {
                ceral::rect poly $gx $top [expr {$gx + $length}] $py0
            } else {
                ceral::rect poly $gx $py1 [expr {$gx + $length}] $y0
            }
            ceral::rect poly [expr {$gx - $pad}] $py0 [expr {$gx + $length + $pad}] $py1
            ceral::rect pc [expr {$gc - 0.085}] [expr {$cy - 0.085}] [expr {$gc + 0.085}] [expr {$cy + 0.085}]
            set band_x0 [expr {min($band_x0, $gc - 0.165)}]
            set band_x1 [expr {max($band_x1, $gc + 0.165)}]
        }
        ceral::rect li $band_x0 [expr {$cy - 0.085}] $band_x1 [expr {$cy + 0.085}]
        foreach r $regions_tied {
            set xr [lindex $centres $r]
            if {$py0 > $top} {
                ceral::rect li [expr {$xr - 0.085}] $top [expr {$xr + 0.085}] $cy
            } else {
                ceral::rect li [expr {$xr - 0.085}] $cy [expr {$xr + 0.085}] $y0
            }
        }
    }

    return [dict create left $x0 right $right bottom [expr {$y0 - $bar_gap - $bar_height}] \
        top [expr {$top + $bar_gap + $bar_height}] track_left $track_left track_right $track_right \
        tracks $track_y]
}

# Label ports on a row's tracks and a ring's strap

proc ceral::track_pin {name row track index} {
    variable track_height
    set y [dict get $row tracks $track]
    set x [dict get $row track_left]
    ceral::pin $name metal1 $x [expr {$y - $track_height / 2.0}] [expr {$x + 0.3}] \
        [expr {$y + $track_height / 2.0}] $index
}

proc ceral::ring_pin {name ring index} {
    variable track_height
    set y [dict get $ring strap_y]
    set x [dict get $ring strap_x]
    ceral::pin $name metal1 $x [expr {$y - $track_height / 2.0}] [expr {$x + 0.3}] \
        [expr {$y + $track_height / 2.0}] $index
}

proc ceral::mos_line {name drain gate source body device width length} {
    set model [dict get [ceral::device_layers $device] model]
    return [format "X%s %s %s %s %s %s W=%.3f L=%.3f\n" $name $drain $gate $source $body $model $width $length]
}

proc ceral::check_mos {device width length} {
    ceral::device_layers $device
    ceral::check_size "finger width" $width 0.42
    ceral::check_size "gate length" $length 0.15
}

proc ceral::check_dummies {dummies} {
    if {[ceral::whole $dummies] eq ""} {
        ceral::fail "dummy count must be a whole number, got '$dummies'"
    }
}

# Differential pair
#
# Each letter of the pattern is a unit of two fingers that share a drain, so
# sources fall between units and the two devices interleave without sharing a
# drain. The dummies at each end are tied to the common source.

proc ceral::pair_units {fingers pattern} {
    if {$pattern ni {ABBA ABAB}} {
        ceral::fail "pattern '$pattern' must be ABBA or ABAB"
    }
    set count [ceral::whole $fingers]
    if {$count eq "" || $count < 4 || $count % 4} {
        ceral::fail "fingers per side must be a multiple of 4 for pattern $pattern, got '$fingers'"
    }
    set units {}
    for {set i 0} {$i < $count / 4} {incr i} {
        lappend units {*}[split $pattern ""]
    }
    return $units
}

proc ceral::unit_row {units drains gate_of dummies tied} {
    set gates {}
    set regions {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates dummy:$tied
        lappend regions $tied
    }
    lappend regions $tied
    foreach unit $units {
        set gate [dict get $gate_of $unit]
        lappend gates $gate $gate
        lappend regions [dict get $drains $unit] $tied
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates dummy:$tied
        lappend regions $tied
    }
    return [list $gates $regions]
}

proc ceral::diff_pair {name device width length fingers dummies pattern ring outdir} {
    ceral::check_cell_name $name
    ceral::check_mos $device $width $length
    ceral::check_dummies $dummies
    ceral::check_ring_width $ring
    set units [ceral::pair_units $fingers $pattern]

    ceral::new_cell $name
    lassign [ceral::unit_row $units {A d1 B d2} {A g1 B g2} $dummies s] gates regions
    set row [ceral::draw_row 0 0 $device $width $length $gates $regions {d1 s d2} g1 g2]
    set ring_box [ceral::ring_around $row $ring [dict get [ceral::device_layers $device] well]]
    ceral::track_pin d1 $row d1 1
    ceral::track_pin d2 $row d2 2
    ceral::track_pin g1 $row gate_top 3
    ceral::track_pin g2 $row gate_bottom 4
    ceral::track_pin s $row s 5
    ceral::ring_pin body $ring_box 6
    ceral::write_gds $name $outdir
    ceral::unit_netlist $name {d1 d2 g1 g2 s body} $device $width $length $units \
        {A d1 B d2} {A g1 B g2} $dummies $outdir
}

proc ceral::unit_netlist {name ports device width length units drains gate_of dummies outdir} {
    set text "* $name, written by the ceral package from its parameters\n"
    append text ".subckt $name $ports\n"
    set index 0
    foreach unit $units {
        foreach finger {0 1} {
            append text [ceral::mos_line M$index [dict get $drains $unit] [dict get $gate_of $unit] \
                s body $device $width $length]
            incr index
        }
    }
    for {set i 0} {$i < 2 * $dummies} {incr i} {
        append text [ceral::mos_line D$i s s s body $device $width $length]
    }
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}

# Current mirror
#
# The reference units take the middle of the row and the centre unit goes to
# the device with an odd count, so both share one centroid when the counts
# allow. Every gate is on the top bar, which is tied
# to the reference drain beyond the right end of the row.

proc ceral::mirror_units {ratio} {
    if {![regexp {^([0-9]+):([0-9]+)$} $ratio -> reference output]
        || [ceral::whole $reference] eq "" || [ceral::whole $output] eq ""
        || $reference < 1 || $output < 1} {
        ceral::fail "ratio '$ratio' must be two whole unit counts of at least 1, as in 1:4"
    }
    set total [expr {$reference + $output}]
    set units [lrepeat $total O]

    # Give the centre unit to the odd device, then pairs from the centre out
    set left [expr {$reference}]
    if {$total % 2} {
        set centre [expr {$total / 2}]
        if {$reference % 2} {
            lset units $centre R
            incr left -1
        }
    }
    for {set i [expr {($total - 1) / 2}]} {$i >= 0 && $left > 0} {incr i -1} {
        set mirror [expr {$total - 1 - $i}]
        if {$mirror == $i} continue
        lset units $i R
        incr left -1
        if {$left > 0} {
            lset units $mirror R
            incr left -1
        }
    }
    return $units
}

proc ceral::mirror {name device width length ratio dummies ring outdir} {
    variable track_height
    ceral::check_cell_name $name
    ceral::check_mos $device $width $length
    ceral::check_dummies $dummies
    ceral::check_ring_width $ring
    set units [ceral::mirror_units $ratio]

    ceral::new_cell $name
    lassign [ceral::unit_row $units {R ref O out} {R gate O gate} $dummies s] gates regions
    set row [ceral::draw_row 0 0 $device $width $length $gates $regions {ref out s} gate ""]

    # Tie the gate bar to the reference drain
    set link_x0 [expr {[dict get $row track_right] + 0.3}]
    set link_x1 [expr {$link_x0 + 0.3}]
    set ref_y [dict get $row tracks ref]
    set bar_y [dict get $row tracks gate_top]
    set half [expr {$track_height / 2.0}]
    ceral::rect m1 [dict get $row track_right] [expr {$ref_y - $half}] $link_x1 [expr {$ref_y + $half}]
    ceral::rect m1 [dict get $row track_right] [expr {$bar_y - $half}] $link_x1 [expr {$bar_y + $half}]
    ceral::rect m1 $link_x0 [expr {$ref_y - $half}] $link_x1 [expr {$bar_y + $half}]
    dict set row track_right $link_x1

    set ring_box [ceral::ring_around $row $ring [dict get [ceral::device_layers $device] well]]
    ceral::track_pin ref $row ref 1
    ceral::track_pin out $row out 2
    ceral::track_pin s $row s 3
    ceral::ring_pin body $ring_box 4
    ceral::write_gds $name $outdir
    ceral::unit_netlist $name {ref out s body} $device $width $length $units \
        {R ref O out} {R ref O ref} $dummies $outdir
}

# Transmission gate
#
# The nfet row sits in a p-tap ring and the pfet row in an n-well ring beside
# it. Both rows use one finger width, so the a and b tracks line up and cross
# from one ring into the other in met1.

proc ceral::tgate {name flavour width n_length n_fingers p_length p_fingers ring outdir} {
    variable ring_clearance
    variable well_margin
    ceral::check_cell_name $name
    switch -- $flavour {
        standard { set suffix "" }
        lvt { set suffix _lvt }
        default { ceral::fail "flavour '$flavour' must be standard or lvt" }
    }
    set nfet nfet$suffix
    set pfet pfet$suffix
    ceral::check_mos $nfet $width $n_length
    ceral::check_mos $pfet $width $p_length
    ceral::check_count "nfet finger count" $n_fingers
    ceral::check_count "pfet finger count" $p_fingers
    ceral::check_ring_width $ring

    ceral::new_cell $name

    # Draw the nfet row in its p-tap ring
    lassign [ceral::switch_row $n_fingers en] gates regions
    set nrow [ceral::draw_row 0 0 $nfet $width $n_length $gates $regions {a b} en ""]
    set nring [ceral::ring_around $nrow $ring p]

    # Draw the pfet row in its n-well ring to the right
    lassign [ceral::switch_row $p_fingers enb] gates regions
    set offset [expr {[dict get $nring right] + 1.0 + $well_margin + $ring + $ring_clearance + 0.1}]
    set prow [ceral::draw_row $offset 0 $pfet $width $p_length $gates $regions {a b} enb ""]
    set pring [ceral::ring_around $prow $ring n]

    # Join the tracks across both rings
    foreach net {a b} {
        set y [dict get $nrow tracks $net]
        ceral::rect m1 [dict get $nrow track_right] [expr {$y - 0.115}] [dict get $prow track_left] [expr {$y + 0.115}]
    }

    ceral::track_pin a $nrow a 1
    ceral::track_pin b $nrow b 2
    ceral::track_pin en $nrow gate_top 3
    ceral::track_pin enb $prow gate_top 4
    ceral::ring_pin vdd $pring 5
    ceral::ring_pin vss $nring 6
    ceral::write_gds $name $outdir
    ceral::tgate_netlist $name $nfet $pfet $width $n_length $n_fingers $p_length $p_fingers $outdir
}

proc ceral::switch_row {fingers gate} {
    set gates [lrepeat $fingers $gate]
    set regions {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend regions [expr {$i % 2 ? "b" : "a"}]
    }
    return [list $gates $regions]
}

proc ceral::tgate_netlist {name nfet pfet width n_length n_fingers p_length p_fingers outdir} {
    set text "* $name, written by the ceral package from its parameters\n"
    append text ".subckt $name a b en enb vdd vss\n"
    for {set i 0} {$i < $n_fingers} {incr i} {
        append text [ceral::mos_line N$i a en b vss $nfet $width $n_length]
    }
    for {set i 0} {$i < $p_fingers} {incr i} {
        append text [ceral::mos_line P$i a enb b vdd $pfet $width $p_length]
    }
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}
