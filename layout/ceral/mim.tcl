# Ceral MIM generators

# Draw one unit MIM at (x, y)

proc ceral::draw_mim {x y side} {
    variable m3_around_capm
    variable mimcc_inset
    variable m4_around_mimcc
    set plate $m3_around_capm
    ceral::rect m3 [expr {$x - $plate}] [expr {$y - $plate}] \
        [expr {$x + $side + $plate}] [expr {$y + $side + $plate}]
    ceral::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set m4 [expr {$mimcc_inset - $m4_around_mimcc}]
    ceral::rect m4 [expr {$x + $m4}] [expr {$y + $m4}] \
        [expr {$x + $side - $m4}] [expr {$y + $side - $m4}]
    ceral::rect mimcc [expr {$x + $mimcc_inset}] [expr {$y + $mimcc_inset}] \
        [expr {$x + $side - $mimcc_inset}] [expr {$y + $side - $mimcc_inset}]
}

proc ceral::mim_line {name top bottom side} {
    set w [format %.3f $side]
    return "X$name $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$w L=$w MF=1\n"
}

# Unit MIM cell

proc ceral::mim_unit {name side outdir} {
    variable m3_around_capm
    variable mimcc_inset
    ceral::check_cell_name $name
    ceral::check_side $side

    ceral::new_cell $name
    ceral::draw_mim 0 0 $side

    # Add a bottom-plate tab so the label sits clear of the top plate
    set plate $m3_around_capm
    set tab [expr {$side + $plate + 1.0}]
    ceral::rect m3 [expr {$side + $plate}] 0 $tab 1.0
    ceral::pin top metal4 $mimcc_inset $mimcc_inset \
        [expr {$side - $mimcc_inset}] [expr {$side - $mimcc_inset}] 1
    ceral::pin bot metal3 [expr {$tab - 0.6}] 0.2 [expr {$tab - 0.1}] 0.8 2

    ceral::write_gds $name $outdir
    ceral::mim_unit_netlist $name $side $outdir
}

proc ceral::mim_unit_netlist {name side outdir} {
    set text "* $name, written by the ceral package from its parameters\n"
    append text ".subckt $name top bot\n"
    append text [ceral::mim_line C1 top bot $side]
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}

# Common-centroid placement
#
# Sites pair up by point reflection through the array centre. A group of two
# or more units takes whole pairs, so its centroid is the centre. An odd group
# of three or more needs the centre site. Single units share the innermost
# pairs two by two, as the two least significant units of a binary array do.
# Returns a dict of rows, columns and site "row,column" -> group index.

proc ceral::grid_size {total columns} {
    if {$columns eq ""} {
        set columns $total
        for {set c [expr {int(ceil(sqrt($total)))}]} {$c <= $total} {incr c} {
            if {$total % $c == 0} {
                set columns $c
                break
            }
        }
    }
    if {$total % $columns} {
        ceral::fail "$total units do not fill whole rows of $columns columns"
    }
    return [list [expr {$total / $columns}] $columns]
}

proc ceral::site_orbits {rows columns} {
    set orbits {}
    set seen [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict exists $seen $r,$c]} continue
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            dict set seen $r,$c 1
            dict set seen $mr,$mc 1
            set dy [expr {$r - ($rows - 1) / 2.0}]
            set dx [expr {$c - ($columns - 1) / 2.0}]
            set radius [expr {$dx * $dx + $dy * $dy}]
            if {$mr == $r && $mc == $c} {
                lappend orbits [list $radius [list $r,$c]]
            } else {
                lappend orbits [list $radius [list $r,$c $mr,$mc]]
            }
        }
    }
    return [lsort -real -index 0 $orbits]
}

proc ceral::place_groups {groups columns} {
    set total 0
    foreach n $groups { incr total $n }
    lassign [ceral::grid_size $total $columns] rows columns
    set orbits [ceral::site_orbits $rows $columns]

    # Split the centre site from the pairs
    set centre {}
    set pairs {}
    foreach orbit $orbits {
        set sites [lindex $orbit 1]
        if {[llength $sites] == 1} {
            set centre [lindex $sites 0]
        } else {
            lappend pairs $sites
        }
    }

    # Sort odd groups, largest first
    set odd {}
    set index 0
    foreach n $groups {
        if {$n % 2} { lappend odd [list $index $n] }
        incr index
    }
    set odd [lsort -integer -decreasing -index 1 $odd]

    set placement [dict create rows $rows columns $columns]
    if {$centre ne ""} {
        dict set placement $centre [lindex $odd 0 0]
        set odd [lrange $odd 1 end]
    }
    foreach entry $odd {
        lassign $entry owner n
        if {$n > 1} {
            ceral::fail "group $owner of $n units cannot be placed common-centroid in a $rows by $columns array"
        }
    }

    # Share the innermost pairs between single units
    set next 0
    foreach {first second} $odd {
        set sites [lindex $pairs $next]
        dict set placement [lindex $sites 0] [lindex $first 0]
        dict set placement [lindex $sites 1] [lindex $second 0]
        incr next
    }
    set pairs [lrange $pairs $next end]

    # Deal pairs out by largest deficit so each group spans every radius
    set need {}
    foreach n $groups { lappend need [expr {$n / 2}] }
    return [ceral::deal_pairs $placement $pairs $need]
}

proc ceral::deal_pairs {placement pairs need} {
    set count [llength $pairs]
    set given [lrepeat [llength $need] 0]
    for {set i 0} {$i < $count} {incr i} {
        set best -1
        set best_deficit -1e9
        for {set g 0} {$g < [llength $need]} {incr g} {
            set want [lindex $need $g]
            if {[lindex $given $g] >= $want} continue
            set deficit [expr {$want * ($i + 1.0) / $count - [lindex $given $g]}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $g
                set best_deficit $deficit
            }
        }
        foreach site [lindex $pairs $i] { dict set placement $site $best }
        lset given $best [expr {[lindex $given $best] + 1}]
    }
    return $placement
}

# Common-centroid array inside a ring of dummy units

proc ceral::check_array {name groups side ring columns} {
    ceral::check_cell_name $name
    ceral::check_side $side
    if {[llength $groups] < 1} {
        ceral::fail "the array needs at least one group"
    }
    foreach n $groups {
        if {[regexp {^-[0-9]+$} $n] || [ceral::whole $n] eq "0"} {
            ceral::fail "group size $n is under one unit"
        }
        if {[ceral::whole $n] eq ""} {
            ceral::fail "group size '$n' is not a whole number"
        }
    }
    ceral::check_count "dummy ring width" $ring
    if {$columns ne ""} {
        ceral::check_count "column count" $columns
    }
}

proc ceral::cap_array {name groups side ring outdir {columns ""}} {
    ceral::check_array $name $groups $side $ring $columns
    set placement [ceral::place_groups $groups $columns]
    ceral::draw_array $name $groups $side $ring $placement
    ceral::write_gds $name $outdir
    ceral::cap_array_netlist $name $groups $side $ring $placement $outdir
    return $placement
}

proc ceral::column_groups {placement column} {
    set found {}
    for {set r 0} {$r < [dict get $placement rows]} {incr r} {
        set owner [dict get $placement $r,$column]
        if {$owner ni $found} { lappend found $owner }
    }
    return [lsort -integer $found]
}

proc ceral::draw_array {name groups side ring placement} {
    variable m3_around_capm
    variable capm_m3_space
    variable mimcc_inset
    variable m4_around_mimcc
    variable via_size
    variable via_capm_space
    variable wire_pitch
    variable row_gap
    variable bus_pitch
    variable bus_width
    variable bus_margin

    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
    set full_rows [expr {$rows + 2 * $ring}]
    set full_columns [expr {$columns + 2 * $ring}]
    set plate $m3_around_capm
    set m4 [expr {$mimcc_inset - $m4_around_mimcc}]
    set half_tab [expr {$wire_pitch / 2.0}]
    set via_x0 [expr {$side + $via_capm_space}]

    # Size the column channel for the widest set of bottom-plate wires
    set most 1
    for {set c 0} {$c < $columns} {incr c} {
        set k [llength [ceral::column_groups $placement $c]]
        if {$k > $most} { set most $k }
    }
    set reach [expr {$via_capm_space + $wire_pitch * ($most - 1) + $via_size + 0.1}]
    set pitch_x [ceral::snap_up [expr {$side + $reach + $capm_m3_space + 0.02}]]
    set pitch_y [ceral::snap_up [expr {$side + $row_gap}]]

    ceral::new_cell $name

    # Draw every site, actives and ring dummies alike
    for {set r 0} {$r < $full_rows} {incr r} {
        for {set c 0} {$c < $full_columns} {incr c} {
            ceral::draw_mim [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] $side
        }
    }

    # Tie each ring dummy's bottom plate to met4 through an east tab
    for {set r 0} {$r < $full_rows} {incr r} {
        for {set c 0} {$c < $full_columns} {incr c} {
            set inner_r [expr {$r - $ring}]
            set inner_c [expr {$c - $ring}]
            if {$inner_r >= 0 && $inner_r < $rows && $inner_c >= 0 && $inner_c < $columns} continue
            set x [expr {$c * $pitch_x}]
            set ym [expr {$r * $pitch_y + $side / 2.0}]
            set tab_x1 [expr {$x + $via_x0 + $via_size + 0.1}]
            ceral::rect m3 [expr {$x + $side}] [expr {$ym - 0.3}] $tab_x1 [expr {$ym + 0.3}]
            ceral::rect m4 [expr {$x + $side - $m4}] [expr {$ym - 0.3}] $tab_x1 [expr {$ym + 0.3}]
            ceral::rect via3 [expr {$x + $via_x0}] [expr {$ym - $via_size / 2.0}] \
                [expr {$x + $via_x0 + $via_size}] [expr {$ym + $via_size / 2.0}]
        }
    }

    # Join the ring dummies with a met4 band through every ring site
    set x_last [expr {($full_columns - 1) * $pitch_x + $side - $m4}]
    set y_last [expr {($full_rows - 1) * $pitch_y + $side - $m4}]
    for {set i 0} {$i < $ring} {incr i} {
        foreach y [list [expr {$i * $pitch_y}] [expr {($full_rows - 1 - $i) * $pitch_y}]] {
            ceral::rect m4 $m4 [expr {$y + $m4}] $x_last [expr {$y + $side - $m4}]
        }
        foreach x [list [expr {$i * $pitch_x}] [expr {($full_columns - 1 - $i) * $pitch_x}]] {
            ceral::rect m4 [expr {$x + $m4}] $m4 [expr {$x + $side - $m4}] $y_last
        }
    }

    # Strap each active column in met4 up to a bus under the north ring
    set active_bottom [expr {$ring * $pitch_y}]
    set active_top [expr {($ring + $rows - 1) * $pitch_y + $side}]
    set bus_y0 [expr {$active_top + $plate + 0.35}]
    set bus_y1 [expr {$active_top + $pitch_y - $side - $plate - 0.35}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($ring + $c) * $pitch_x}]
        ceral::rect m4 [expr {$x + $m4}] [expr {$active_bottom - $plate - 0.1}] \
            [expr {$x + $side - $m4}] $bus_y1
    }
    set bus_x0 [expr {$ring * $pitch_x + $m4}]
    set bus_x1 [expr {($ring + $columns - 1) * $pitch_x + $side - $m4}]
    ceral::rect m4 $bus_x0 $bus_y0 $bus_x1 $bus_y1

    # Keep bottom-plate wiring in the column channels, never under the straps
    set group_count [llength $groups]
    set bus_bottom {}
    for {set g 0} {$g < $group_count} {incr g} {
        lappend bus_bottom [expr {-$plate - $bus_margin - $g * $bus_pitch - $bus_width}]
    }
    set bus_left [lrepeat $group_count ""]
    set bus_right [lrepeat $group_count ""]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($ring + $c) * $pitch_x}]
        set k 0
        foreach g [ceral::column_groups $placement $c] {
            set wx0 [expr {$x + $via_x0 + $k * $wire_pitch}]
            set wx1 [expr {$wx0 + $via_size}]
            set by0 [lindex $bus_bottom $g]

            # Tap every unit of the group onto its wire
            set wire_top $by0
            for {set r 0} {$r < $rows} {incr r} {
                if {[dict get $placement $r,$c] != $g} continue
                set ym [expr {($ring + $r) * $pitch_y + $side / 2.0}]
                ceral::rect m3 [expr {$x + $side}] [expr {$ym - $half_tab}] \
                    [expr {$wx1 + 0.1}] [expr {$ym + $half_tab}]
                ceral::rect via2 $wx0 [expr {$ym - $via_size / 2.0}] $wx1 [expr {$ym + $via_size / 2.0}]
                set wire_top [expr {$ym + $half_tab}]
            }

            # Run the wire down to its bus
            ceral::rect m2 $wx0 $by0 $wx1 $wire_top
            ceral::rect via2 $wx0 [expr {$by0 + 0.09}] $wx1 [expr {$by0 + 0.09 + $via_size}]
            if {[lindex $bus_left $g] eq "" || $wx0 < [lindex $bus_left $g]} { lset bus_left $g $wx0 }
            if {[lindex $bus_right $g] eq "" || $wx1 > [lindex $bus_right $g]} { lset bus_right $g $wx1 }
            incr k
        }
    }

    # Join each group's wires on a met3 bus below the ring
    for {set g 0} {$g < $group_count} {incr g} {
        set by0 [lindex $bus_bottom $g]
        set left [expr {[lindex $bus_left $g] - 0.1}]
        set right [expr {[lindex $bus_right $g] + 0.1}]
        ceral::rect m3 $left $by0 $right [expr {$by0 + $bus_width}]
    }

    # Label the ports
    ceral::pin top metal4 $bus_x0 $bus_y0 [expr {$bus_x0 + 1.0}] $bus_y1 1
    for {set g 0} {$g < $group_count} {incr g} {
        set by0 [lindex $bus_bottom $g]
        set left [expr {[lindex $bus_left $g] - 0.1}]
        ceral::pin bot$g metal3 $left $by0 [expr {$left + 0.5}] [expr {$by0 + $bus_width}] [expr {$g + 2}]
    }
    ceral::pin vss metal4 $m4 $m4 [expr {$m4 + 1.0}] [expr {$m4 + 1.0}] [expr {$group_count + 2}]
}

proc ceral::cap_array_netlist {name groups side ring placement outdir} {
    set group_count [llength $groups]
    set ports top
    for {set g 0} {$g < $group_count} {incr g} { lappend ports bot$g }
    lappend ports vss

    set text "* $name, written by the ceral package from its parameters\n"
    append text "* groups [join $groups { }], unit side $side um, dummy ring $ring\n"
    append text ".subckt $name [join $ports { }]\n"

    # Write the active units of each group
    set total 0
    for {set g 0} {$g < $group_count} {incr g} {
        for {set i 0} {$i < [lindex $groups $g]} {incr i} {
            append text [ceral::mim_line C${g}_$i top bot$g $side]
            incr total
        }
    }

    # Write the ring dummies, both plates on vss
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
    set sites [expr {($rows + 2 * $ring) * ($columns + 2 * $ring)}]
    for {set i 0} {$i < $sites - $total} {incr i} {
        append text [ceral::mim_line D$i vss vss $side]
    }
    append text ".ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}
