# Ceral layout primitives

package provide ceral 0.1

namespace eval ceral {
    # Rules the generators draw to, in um
    variable grid 0.005
    variable capm_min 1.0
    variable capm_m3_space 1.34
    variable m3_around_capm 0.15
    variable mimcc_inset 0.1
    variable m4_around_mimcc 0.005
    variable via_size 0.32
    variable via_capm_space 0.12
    variable wire_pitch 0.5
    variable row_gap 2.0
    variable bus_pitch 1.0
    variable bus_width 0.5
    variable bus_margin 2.0
}

# Check parameters

proc ceral::fail {message} {
    error "ceral: $message"
}

# Accept plain decimals only, because Tcl also reads NaN, Inf, hex and octal as numbers
proc ceral::check_number {name value} {
    if {![regexp {^[+-]?((0|[1-9][0-9]*)([.][0-9]*)?|[.][0-9]+)$} $value]} {
        ceral::fail "$name must be a finite decimal number, got '$value'"
    }
}

# Refuse leading zeros, which Tcl would read as octal
proc ceral::whole {value} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        return ""
    }
    return $value
}

proc ceral::check_count {name value} {
    set number [ceral::whole $value]
    if {$number eq "" || $number < 1} {
        ceral::fail "$name must be a whole number of at least 1, got '$value'"
    }
}

proc ceral::check_side {side} {
    variable capm_min
    variable grid
    ceral::check_number "unit side" $side
    if {$side < $capm_min} {
        ceral::fail "unit side $side um is under the capm minimum width of $capm_min um"
    }
    set steps [expr {$side / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        ceral::fail "unit side $side um is off the $grid um grid"
    }
}

proc ceral::check_cell_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ceral::fail "cell name '$name' must be a letter followed by letters, digits or underscores"
    }
}

# Drawing helpers, in um

proc ceral::to_grid {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc ceral::snap_up {um} {
    variable grid
    return [expr {ceil($um / $grid - 1e-6) * $grid}]
}

proc ceral::rect {layer x0 y0 x1 y1} {
    box values [ceral::to_grid $x0] [ceral::to_grid $y0] [ceral::to_grid $x1] [ceral::to_grid $y1]
    paint $layer
}

proc ceral::pin {name layer x0 y0 x1 y1 index} {
    box values [ceral::to_grid $x0] [ceral::to_grid $y0] [ceral::to_grid $x1] [ceral::to_grid $y1]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

proc ceral::new_cell {name} {
    units internal
    snap internal
    load $name
    select top cell
    erase *
}

proc ceral::write_gds {name outdir} {
    file mkdir [file join $outdir gds]
    set path [file join $outdir gds $name.gds]
    gds write $path
    return $path
}

proc ceral::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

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
    set text "* $name, written by layout/ceral.tcl from its parameters\n"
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
    set count [llength $pairs]
    set given [lrepeat [llength $groups] 0]
    for {set i 0} {$i < $count} {incr i} {
        set best -1
        set best_deficit -1e9
        for {set g 0} {$g < [llength $groups]} {incr g} {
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

    set text "* $name, written by layout/ceral.tcl from its parameters\n"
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
    if {$track_count > 0 && $span / $track_count < [ceral::track_pitch]} {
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

    set text "* $name, written by layout/ceral.tcl from its parameters\n"
    append text ".subckt $name tap\n.ends $name\n"
    ceral::write_text [file join $outdir netlist $name.spice] $text
}

proc ceral::ptap_ring {name inner_width inner_height width outdir} {
    ceral::ring_cell $name p $inner_width $inner_height $width $outdir
}

proc ceral::nwell_ring {name inner_width inner_height width outdir} {
    ceral::ring_cell $name n $inner_width $inner_height $width $outdir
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
    set text "* $name, written by layout/ceral.tcl from its parameters\n"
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
    set text "* $name, written by layout/ceral.tcl from its parameters\n"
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

# Run a generator script, exiting non-zero on any error

proc ceral::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
