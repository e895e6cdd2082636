# Ceral split capacitor array

# Layout
#
# The upper half and the lower half are two common-centroid grids side by
# side, with a column of dummy units between them and a ring of dummy units
# round both. The upper straps (top) and the lower straps (mid) never run
# side by side, because 1 fF between mid and top is worth 0.16 LSB.
#
# Each unit reaches its bit wire through a short tab into the row gap. The
# bit wires run south in met2 under the plates of their own column, which
# shield them from the straps, to met3 buses below the ring. Any met3 that is
# not part of a plate keeps 1.34 um from every capm (capm.11), so the tabs are
# plate extensions and every other met3 lies outside the array.
#
# Cs sits in the top row of the lower half beside the separator, so no bit
# wire passes under it. Its bottom plate is wired north in met2, under the
# north ring, and west to the top exit. The spare site of a half is shorted
# to its own strap by a via3 on a tab.
#
# Owners of a site: 0 and up are the groups of a half, MSB first, then "cs"
# and "spare".

proc ceral::check_split {name upper lower scaling side columns} {
    ceral::check_cell_name $name
    ceral::check_side $side
    ceral::check_count "column count" $columns
    if {$columns % 2} {
        ceral::fail "the column count $columns is odd, and each half needs an even number of sites"
    }
    ceral::check_count "scaling capacitor" $scaling
    foreach {half groups} [list upper $upper lower $lower] {
        if {[llength $groups] < 1} {
            ceral::fail "the $half half needs at least one group"
        }
        foreach n $groups {
            ceral::check_count "group size in the $half half" $n
        }
    }
    if {[llength $upper] != [llength $lower]} {
        ceral::fail "the upper half has [llength $upper] groups and the lower half [llength $lower]"
    }
}

# Place one half
#
# Pairs of sites mirrored through the centre keep every even group
# common-centroid. A half has no centre site, so each odd group leaves one
# unit over. Cs or the spare takes the top-row site beside the separator, and
# the half's own single unit the mirrored site in the bottom row. Any other
# single units share the innermost pairs.

proc ceral::place_half {owners columns rows inner} {
    set names {}
    set counts {}
    set total 0
    foreach {name n} $owners {
        lappend names $name
        lappend counts $n
        incr total $n
    }
    set spare [expr {$rows * $columns - $total}]
    if {$spare < 0} {
        ceral::fail "$total units do not fit $rows rows of $columns columns"
    }
    if {$spare > 0} {
        lappend names spare
        lappend counts $spare
    }
    set pairs {}
    foreach orbit [ceral::site_orbits $rows $columns] {
        lappend pairs [lindex $orbit 1]
    }
    set placement [dict create rows $rows columns $columns]

    # Collect the single units, those wired north first and the rest smallest first
    set north {}
    set other {}
    set index 0
    foreach name $names n $counts {
        if {$n % 2} {
            if {$name in {cs spare}} { lappend north $index } else { lappend other [list $index $n] }
        }
        incr index
    }
    set smallest {}
    foreach entry [lsort -integer -index 1 $other] { lappend smallest [lindex $entry 0] }
    set other $smallest

    # Pair a north-wired single with the half's smallest single
    if {[llength $north] && [llength $other]} {
        set high [expr {$rows - 1}],$inner
        set low 0,[expr {$columns - 1 - $inner}]
        dict set placement $high [lindex $north 0]
        dict set placement $low [lindex $other 0]
        set north [lrange $north 1 end]
        set other [lrange $other 1 end]
        set kept {}
        foreach sites $pairs {
            if {$high ni $sites} { lappend kept $sites }
        }
        set pairs $kept
    }

    # Share the innermost pairs between the other singles
    set next 0
    foreach {first second} [concat $north $other] {
        set sites [lindex $pairs $next]
        dict set placement [lindex $sites 0] $first
        dict set placement [lindex $sites 1] $second
        incr next
    }
    set need {}
    foreach n $counts { lappend need [expr {$n / 2}] }
    set placement [ceral::deal_pairs $placement [lrange $pairs $next end] $need]

    # Name the owner of every site
    set sites [dict create rows $rows columns $columns]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict set sites $r,$c [lindex $names [dict get $placement $r,$c]]
        }
    }
    return $sites
}

proc ceral::half_owners {sites column} {
    set found {}
    for {set r 0} {$r < [dict get $sites rows]} {incr r} {
        set owner [dict get $sites $r,$column]
        if {$owner ni $found} { lappend found $owner }
    }

    # Order bits first, MSB first, then Cs and the spare
    set order {}
    foreach owner $found {
        if {[string is integer $owner]} { lappend order $owner }
    }
    set order [lsort -integer $order]
    foreach owner {cs spare} {
        if {$owner in $found} { lappend order $owner }
    }
    return $order
}

proc ceral::split_array {name upper lower scaling side columns outdir} {
    ceral::check_split $name $upper $lower $scaling $side $columns

    # Size both halves alike
    set upper_owners {}
    set lower_owners {}
    set upper_total 0
    set lower_total $scaling
    set g 0
    foreach n $upper m $lower {
        lappend upper_owners $g $n
        lappend lower_owners $g $m
        incr upper_total $n
        incr lower_total $m
        incr g
    }
    lappend lower_owners cs $scaling
    set most [expr {max($upper_total, $lower_total)}]
    set rows [expr {($most + $columns - 1) / $columns}]

    # Put the separator on the east of the upper half and the west of the lower
    set halves [list \
        [ceral::place_half $upper_owners $columns $rows [expr {$columns - 1}]] \
        [ceral::place_half $lower_owners $columns $rows 0]]
    ceral::draw_split $name [llength $upper] $side $halves
    ceral::write_gds $name $outdir
    ceral::split_netlist $name $upper $lower $scaling $side $halves $outdir
    return $halves
}

# Name the bottom-plate port of a group

proc ceral::bit_port {half group count} {
    return bot[expr {$half == 0 ? 2 * $count - 1 - $group : $count - 1 - $group}]
}

# Draw a tab below or above a plate with a via at x0
#
# The via keeps 0.1 um from the capm (capm.8) and the tab stays within
# 0.66 um of it, so that it keeps 1.34 um from the capm across the row gap.

proc ceral::plate_via {x0 edge direction via} {
    variable via_size
    set near [expr {$edge + $direction * 0.1}]
    set far [expr {$edge + $direction * (0.1 + $via_size)}]
    set outer [expr {$edge + $direction * (0.13 + $via_size)}]
    ceral::rect m3 [expr {$x0 - 0.03}] [expr {min($edge, $outer)}] [expr {$x0 + $via_size + 0.03}] \
        [expr {max($edge, $outer)}]
    ceral::rect $via $x0 [expr {min($near, $far)}] [expr {$x0 + $via_size}] [expr {max($near, $far)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

proc ceral::draw_split {name count side halves} {
    variable m3_around_capm
    variable capm_m3_space
    variable mimcc_inset
    variable m4_around_mimcc
    variable via_size
    variable row_gap
    variable bus_pitch
    variable bus_width
    variable bus_margin

    set rows [dict get [lindex $halves 0] rows]
    set columns [dict get [lindex $halves 0] columns]
    set full_rows [expr {$rows + 2}]
    set full_columns [expr {2 * $columns + 3}]
    set separator [expr {$columns + 1}]
    set plate $m3_around_capm
    set m4 [expr {$mimcc_inset - $m4_around_mimcc}]
    set pitch_x [ceral::snap_up [expr {$side + $plate + $capm_m3_space + 0.01}]]
    set pitch_y [ceral::snap_up [expr {$side + $row_gap}]]

    # Centre the wire slots under each column
    set slots 1
    foreach sites $halves {
        for {set c 0} {$c < $columns} {incr c} {
            set slots [expr {max($slots, [llength [ceral::half_owners $sites $c]])}]
        }
    }
    set slot_pitch 0.6
    set slot_x0 [expr {$side / 2.0 - ($slots - 1) * $slot_pitch / 2.0 - $via_size / 2.0}]

    # Refuse a unit too narrow for its wire slots under the strap
    set needed [expr {($slots - 1) * $slot_pitch + $via_size + 2 * ($m4 + 0.005)}]
    if {$side < $needed - 1e-9} {
        ceral::fail "a unit side of $side um cannot hold $slots wire slots under its strap, which need [format %.3f $needed] um"
    }

    ceral::new_cell $name

    # Draw every site
    for {set r 0} {$r < $full_rows} {incr r} {
        for {set c 0} {$c < $full_columns} {incr c} {
            ceral::draw_mim [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] $side
        }
    }

    # Place the top exit between two north ring sites over the upper half
    set y_north [expr {($full_rows - 1) * $pitch_y}]
    set exit_column [expr {$columns / 2}]
    set exit_x [expr {$exit_column * $pitch_x + $side + ($pitch_x - $side) / 2.0}]
    set exit_x0 [expr {$exit_x - 0.3}]
    set exit_x1 [expr {$exit_x + 0.3}]

    # Join the dummies with met4 bands, open at the top exit
    set x_last [expr {($full_columns - 1) * $pitch_x + $side - $m4}]
    set y_last [expr {$y_north + $side - $m4}]
    ceral::rect m4 $m4 $m4 $x_last [expr {$side - $m4}]
    ceral::rect m4 $m4 [expr {$y_north + $m4}] [expr {$exit_column * $pitch_x + $side - $m4}] $y_last
    ceral::rect m4 [expr {($exit_column + 1) * $pitch_x + $m4}] [expr {$y_north + $m4}] $x_last $y_last
    foreach c [list 0 $separator [expr {$full_columns - 1}]] {
        set x [expr {$c * $pitch_x}]
        ceral::rect m4 [expr {$x + $m4}] $m4 [expr {$x + $side - $m4}] $y_last
    }

    # Tie each dummy's bottom plate to its band, outward on the ring rows
    for {set r 0} {$r < $full_rows} {incr r} {
        for {set c 0} {$c < $full_columns} {incr c} {
            set ring_row [expr {$r == 0 || $r == $full_rows - 1}]
            if {!$ring_row && $c != 0 && $c != $separator && $c != $full_columns - 1} continue
            set x [expr {$c * $pitch_x + $side / 2.0 - $via_size / 2.0}]
            set y [expr {$r * $pitch_y}]
            if {$r == $full_rows - 1} {
                lassign [ceral::plate_via $x [expr {$y + $side}] 1 via3] v0 v1
                ceral::rect m4 [expr {$x - 0.05}] [expr {$y + $side - $m4 - 0.5}] \
                    [expr {$x + $via_size + 0.05}] [expr {$v1 + 0.05}]
            } else {
                lassign [ceral::plate_via $x $y -1 via3] v0 v1
                if {$r == 0} {
                    ceral::rect m4 [expr {$x - 0.05}] [expr {$v0 - 0.05}] \
                        [expr {$x + $via_size + 0.05}] [expr {$y + $m4 + 0.5}]
                }
            }
        }
    }

    # Find the gaps, the bus rows and the Cs route north of the ring
    set active_bottom $pitch_y
    set active_top [expr {$rows * $pitch_y + $side}]
    set bus_y0 [expr {$active_top + $plate + 0.35}]
    set bus_y1 [expr {$bus_y0 + $bus_width}]
    set strap_y0 [expr {$active_bottom - ($bus_y1 - $active_top)}]
    set route_y0 [expr {$y_north + $side + 1.6}]
    set route_y1 [expr {$route_y0 + $via_size}]
    set bus_bottom {}
    for {set g 0} {$g < $count} {incr g} {
        lappend bus_bottom [expr {-$plate - $bus_margin - $g * $bus_pitch - $bus_width}]
    }

    set cs_east ""
    for {set h 0} {$h < 2} {incr h} {
        set sites [lindex $halves $h]
        set first [expr {1 + $h * ($columns + 1)}]
        set x_first [expr {$first * $pitch_x}]
        set x_end [expr {($first + $columns - 1) * $pitch_x + $side - $m4}]

        # Strap each column in met4, as far south of the array as the bus is north
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {($first + $c) * $pitch_x}]
            ceral::rect m4 [expr {$x + $m4}] $strap_y0 [expr {$x + $side - $m4}] $bus_y1
        }
        ceral::rect m4 [expr {$x_first + $m4}] $bus_y0 $x_end $bus_y1

        # Run one wire per owner under each column
        set bus_left [lrepeat $count ""]
        set bus_right [lrepeat $count ""]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {($first + $c) * $pitch_x}]
            set k 0
            foreach owner [ceral::half_owners $sites $c] {
                set wx0 [expr {$x + $slot_x0 + $k * $slot_pitch}]
                set wx1 [expr {$wx0 + $via_size}]
                set low ""
                set high ""
                for {set r 0} {$r < $rows} {incr r} {
                    if {[dict get $sites $r,$c] ne $owner} continue
                    set y [expr {($r + 1) * $pitch_y}]
                    if {[string is integer $owner]} {
                        # Tap a bit unit south onto its wire
                        lassign [ceral::plate_via $wx0 $y -1 via2] v0 v1
                        set high [expr {$v1 + 0.05}]
                    } elseif {$owner eq "spare"} {
                        # Short the spare to its strap
                        ceral::plate_via $wx0 [expr {$y + $side}] 1 via3
                    } else {
                        # Tap Cs north onto its wire
                        lassign [ceral::plate_via $wx0 [expr {$y + $side}] 1 via2] v0 v1
                        if {$low eq ""} { set low [expr {$v0 - 0.05}] }
                    }
                }

                if {[string is integer $owner]} {
                    # Run a bit wire down to its bus
                    set by0 [lindex $bus_bottom $owner]
                    ceral::rect m2 $wx0 $by0 $wx1 $high
                    ceral::rect via2 $wx0 [expr {$by0 + 0.09}] $wx1 [expr {$by0 + 0.09 + $via_size}]
                    if {[lindex $bus_left $owner] eq "" || $wx0 < [lindex $bus_left $owner]} {
                        lset bus_left $owner $wx0
                    }
                    if {[lindex $bus_right $owner] eq "" || $wx1 > [lindex $bus_right $owner]} {
                        lset bus_right $owner $wx1
                    }
                } elseif {$owner eq "cs"} {
                    # Run Cs north past the ring
                    ceral::rect m2 $wx0 $low $wx1 $route_y1
                    set cs_east $wx1
                }
                incr k
            }
        }

        # Join each group's wires on a met3 bus below the ring, reaching the gaps beside the half
        set gap_left [expr {($first - 1) * $pitch_x + $side + ($pitch_x - $side) / 2.0}]
        set gap_right [expr {$gap_left + $columns * $pitch_x}]
        for {set g 0} {$g < $count} {incr g} {
            if {[lindex $bus_left $g] eq ""} continue
            set by0 [lindex $bus_bottom $g]
            set left [expr {min([lindex $bus_left $g] - 0.1, $gap_left - 0.26)}]
            set right [expr {max([lindex $bus_right $g] + 0.1, $gap_right + 0.26)}]
            ceral::rect m3 $left $by0 $right [expr {$by0 + $bus_width}]
            ceral::pin [ceral::bit_port $h $g $count] metal3 $left $by0 [expr {$left + 0.5}] \
                [expr {$by0 + $bus_width}] [expr {3 + ($h == 0 ? $g : $count + $g)}]
        }

        # Label the strap net of the lower half
        if {$h == 1} {
            ceral::pin mid metal4 [expr {$x_first + $m4}] $bus_y0 [expr {$x_first + $m4 + 1.0}] $bus_y1 2
        }
    }
    if {$cs_east eq ""} {
        ceral::fail "the split array has no scaling capacitor to wire"
    }

    # Run the top exit north through the ring and take Cs onto it
    set exit_y1 [expr {$route_y1 + 0.6}]
    ceral::rect m4 $exit_x0 $bus_y0 $exit_x1 $exit_y1
    set via_x0 [expr {$exit_x - $via_size / 2.0}]
    ceral::rect m2 [expr {$via_x0 - 0.1}] $route_y0 $cs_east $route_y1
    ceral::rect m3 [expr {$via_x0 - 0.1}] [expr {$route_y0 - 0.1}] [expr {$via_x0 + $via_size + 0.1}] \
        [expr {$exit_y1 + 0.6}]
    ceral::rect via2 $via_x0 $route_y0 [expr {$via_x0 + $via_size}] $route_y1
    ceral::rect m4 $exit_x0 $exit_y1 $exit_x1 [expr {$exit_y1 + 0.6}]
    ceral::rect via3 $via_x0 [expr {$exit_y1 + 0.14}] [expr {$via_x0 + $via_size}] [expr {$exit_y1 + 0.46}]
    ceral::pin top metal4 $exit_x0 [expr {$exit_y1 + 0.1}] $exit_x1 [expr {$exit_y1 + 0.6}] 1
    ceral::pin vss metal4 $m4 $m4 [expr {$m4 + 1.0}] [expr {$m4 + 1.0}] [expr {2 * $count + 3}]
}

proc ceral::split_netlist {name upper lower scaling side halves outdir} {
    set count [llength $upper]
    set ports {top mid}
    for {set bit [expr {2 * $count - 1}]} {$bit >= 0} {incr bit -1} { lappend ports bot$bit }
    lappend ports vss

    set text "* $name, written by the ceral package from its parameters\n"
    append text "* upper [join $upper { }], lower [join $lower { }], Cs $scaling, unit side $side um\n"
    append text ".subckt $name [join $ports { }]\n"

    # Write the active units, each group from its own table entry
    set nets {top mid}
    foreach half {0 1} groups [list $upper $lower] {
        set plate [lindex $nets $half]
        for {set g 0} {$g < $count} {incr g} {
            set port [ceral::bit_port $half $g $count]
            for {set i 0} {$i < [lindex $groups $g]} {incr i} {
                append text [ceral::mim_line C${port}_$i $plate $port $side]
            }
        }
    }
    for {set i 0} {$i < $scaling} {incr i} {
        append text [ceral::mim_line Cs_$i mid top $side]
    }

    # Write the spares, each shorted to its own strap net
    foreach half {0 1} {
        set net [lindex $nets $half]
        set n 0
        dict for {site owner} [lindex $halves $half] {
            if {$owner eq "spare"} {
                append text [ceral::mim_line S${half}_$n $net $net $side]
                incr n
            }
        }
    }

    # Write the ring and separator dummies, both plates on vss
    set rows [dict get [lindex $halves 0] rows]
    set columns [dict get [lindex $halves 0] columns]
    set dummies [expr {($rows + 2) * (2 * $columns + 3) - 2 * $rows * $columns}]
    for {set i 0} {$i < $dummies} {incr i} {
        append text [ceral::mim_line D$i vss vss $side]
    }
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}
