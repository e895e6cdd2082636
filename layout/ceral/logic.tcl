# Ceral logic cell generators

# Logic cells
#
# A logic cell is a line of stages, each an inverter, NAND2, NOR2 or clocked
# inverter. A stage's nfets are one strip in the p-tap ring at the bottom and
# its pfets one strip in the n-well ring above, both drawn by draw_row. Every
# cell has the same ring heights, so cells abut on their rings and rails: vss
# on the p-tap ring's strap at the bottom and vdd on the n-well ring's strap
# between the rings. Rail regions drop in li to their ring, away from the gate
# bars. Between stages and at both ends stand gaps of met2 columns: a stage
# runs its output track right into the next gap and its gate bars left into
# its own gap, so lines of one gap never share a height. A net with columns in
# more than one gap is joined by a met3 line across the cell.

namespace eval ceral {
    variable logic_column_pitch 0.5
    variable logic_column_margin 0.3
    variable logic_well_space 1.0
    variable logic_met3_pitch 0.8
    variable logic_via_clearance 0.4
    variable logic_drop_clearance 0.42
}

# Give a stage's strips, inputs and output
#
# Each strip is a dict of gates, regions, the top and bottom bar nets and the
# regions that drop to the rail, up or down. The nfet strip keeps its first
# gate on the top bar and the pfet strip on the bottom bar.

proc ceral::logic_stage {stage} {
    set kind [lindex $stage 0]
    set nets [lrange $stage 1 end]
    set counts {inv 2 nand 3 nor 3 tri 4}
    if {![dict exists $counts $kind]} {
        ceral::fail "stage '$stage' must be inv, nand, nor or tri"
    }
    if {[llength $nets] != [dict get $counts $kind]} {
        ceral::fail "stage '$stage' must name [dict get $counts $kind] nets"
    }
    foreach net $nets {
        if {![regexp {^[a-z][a-z0-9_]*$} $net] || $net in {vdd vss} || [string match x_* $net]} {
            ceral::fail "net '$net' of stage '$stage' must be a lower-case name other than vdd, vss and x_*"
        }
    }
    set output [lindex $nets end]
    set inputs [lrange $nets 0 end-1]
    if {$output in $inputs} {
        ceral::fail "stage '$stage' drives one of its own inputs"
    }
    switch -- $kind {
        inv {
            lassign $nets a y
            set n [dict create gates [list $a] regions [list vss $y] top $a bottom "" drops {0 down}]
            set p [dict create gates [list $a] regions [list vdd $y] top "" bottom $a drops {0 up}]
        }
        nand {
            lassign $nets a b y
            set n [dict create gates [list $a $b] regions [list $y x_n vss] top $a bottom $b drops {2 up}]
            set p [dict create gates [list $a $b] regions [list vdd $y vdd] top $b bottom $a drops {0 up 2 down}]
        }
        nor {
            lassign $nets a b y
            set n [dict create gates [list $a $b] regions [list vss $y vss] top $a bottom $b drops {0 down 2 up}]
            set p [dict create gates [list $a $b] regions [list $y x_p vdd] top $b bottom $a drops {2 down}]
        }
        tri {
            lassign $nets in en enb y
            set n [dict create gates [list $in $en] regions [list $y x_n vss] top $in bottom $en drops {2 up}]
            set p [dict create gates [list $in $enb] regions [list $y x_p vdd] top $enb bottom $in drops {2 down}]
        }
    }
    return [dict create n $n p $p inputs $inputs output $output]
}

# Check the cell's stages and ports

proc ceral::check_logic {stages ports} {
    if {[llength $stages] == 0} {
        ceral::fail "a logic cell needs at least one stage"
    }
    set driven {}
    set used {}
    set drivers [dict create]
    foreach stage $stages {
        set parts [ceral::logic_stage $stage]
        set output [dict get $parts output]
        dict lappend drivers $output [lindex $stage 0]
        lappend driven $output
        lappend used {*}[dict get $parts inputs] $output
    }

    # Let only clocked inverters share an output
    dict for {net kinds} $drivers {
        if {[llength $kinds] > 1 && [lsearch -all -inline -not -exact $kinds tri] ne ""} {
            ceral::fail "net '$net' is driven by more than one stage, and only clocked inverters may share a net"
        }
    }
    foreach port $ports {
        if {[lsearch -exact $ports $port] != [lsearch -exact -all $ports $port]} {
            ceral::fail "port '$port' is named twice"
        }
        if {$port ni $used && $port ni {vdd vss}} {
            ceral::fail "port '$port' is no net of the stages"
        }
    }
    foreach net {vdd vss} {
        if {$net ni $ports} {
            ceral::fail "the ports must include $net"
        }
    }
    foreach net [lsort -unique $used] {
        if {$net ni $driven && $net ni $ports} {
            ceral::fail "net '$net' is neither driven by a stage nor a port"
        }
    }
}

# Refuse a pfet shorter than 0.25 um, which leaks about 80 nA per um at ff and 85 C at 0.15 um

proc ceral::check_logic_sizes {n_width n_length p_width p_length ring} {
    variable track_height
    variable track_space
    ceral::check_mos nfet $n_width $n_length
    ceral::check_mos pfet $p_width $p_length
    ceral::check_size "pfet gate length" $p_length 0.25
    ceral::check_ring_width $ring
    set least [expr {$track_height + $track_space + 0.2 - 1e-9}]
    if {$n_width < $least || $p_width < $least} {
        ceral::fail "finger widths $n_width and $p_width um must each hold one met1 track, at least 0.57 um"
    }
}

# Drop a rail region in li to its ring, refusing a drop that would meet a gate bar

proc ceral::drop_rail {x0 y0 width length spec region side ring_inner ring} {
    variable region_width
    variable logic_drop_clearance
    set pitch [expr {$length + $region_width}]
    set xc [expr {$x0 + $region * $pitch + $region_width / 2.0}]
    set bar [expr {$side eq "up" ? "top" : "bottom"}]
    set gates [dict get $spec gates]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        if {[lindex $gates $i] ne [dict get $spec $bar]} continue
        set gc [expr {$x0 + $region_width + $i * $pitch + $length / 2.0}]
        if {abs($gc - $xc) < $logic_drop_clearance} {
            ceral::fail "rail region $region of a strip would cross its $bar bar"
        }
    }
    if {$side eq "up"} {
        ceral::rect li [expr {$xc - 0.085}] [expr {$y0 + $width}] [expr {$xc + 0.085}] [expr {$ring_inner + $ring / 2.0}]
    } else {
        ceral::rect li [expr {$xc - 0.085}] [expr {$ring_inner - $ring / 2.0}] [expr {$xc + 0.085}] $y0
    }
}

# Give the first height of a list that keeps clear of every height of another

proc ceral::clear_height {candidates heights clearance} {
    foreach y $candidates {
        set clear 1
        foreach h $heights {
            if {abs($h - $y) < $clearance} {
                set clear 0
            }
        }
        if {$clear} {
            return $y
        }
    }
    return ""
}

# Draw a logic cell from its stages
#
# ports lists the subcircuit's ports in order, vdd and vss among them. The
# cell's left edge is the outer edge of its rings at x = 0, and the p-tap
# ring's outer bottom edge is at y = 0.

proc ceral::logic_cell {name stages ports n_width n_length p_width p_length ring outdir} {
    variable ring_clearance
    variable bar_gap
    variable bar_height
    variable region_width
    variable track_height
    variable well_margin
    variable column_width
    variable via1_size
    variable line_reach
    variable logic_column_pitch
    variable logic_column_margin
    variable logic_well_space
    variable logic_met3_pitch
    variable logic_via_clearance
    ceral::check_cell_name $name
    ceral::check_logic_sizes $n_width $n_length $p_width $p_length $ring
    ceral::check_logic $stages $ports

    ceral::new_cell $name

    # Set the heights shared by every logic cell
    set margin [expr {$bar_gap + $bar_height}]
    set n_inner_bottom $ring
    set n_y0 [expr {$n_inner_bottom + $ring_clearance + $margin}]
    set n_inner_top [expr {$n_y0 + $n_width + $margin + $ring_clearance}]
    set p_inner_bottom [expr {$n_inner_top + $ring + $logic_well_space + $well_margin + $ring}]
    set p_y0 [expr {$p_inner_bottom + $ring_clearance + $margin}]
    set p_inner_top [expr {$p_y0 + $p_width + $margin + $ring_clearance}]

    # Find each gap's nets, the outputs from the left and the inputs from the right
    set count [llength $stages]
    set parts [lmap stage $stages {ceral::logic_stage $stage}]
    for {set gap 0} {$gap <= $count} {incr gap} {
        set nets {}
        if {$gap > 0} {
            lappend nets [dict get [lindex $parts [expr {$gap - 1}]] output]
        }
        if {$gap < $count} {
            foreach net [dict get [lindex $parts $gap] inputs] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
        dict set gap_nets $gap $nets
    }

    # Place the gaps' columns and the stages' strips from left to right
    set x [expr {$ring + $ring_clearance + 0.1}]
    set lines {}
    set columns [dict create]
    for {set gap 0} {$gap <= $count} {incr gap} {
        set x [expr {$x + $logic_column_margin}]
        foreach net [dict get $gap_nets $gap] {
            dict lappend columns $net [list $gap $x]
            dict set column_at "$net $gap" $x
            set x [expr {$x + $logic_column_pitch}]
        }
        set x [ceral::snap_up [expr {$x - $logic_column_pitch + $logic_column_margin + 0.1}]]
        if {$gap == $count} break

        # Draw the stage's strips and their rail drops
        set stage [lindex $parts $gap]
        set right $x
        foreach {side device width length y0 inner} [list n nfet $n_width $n_length $n_y0 $n_inner_bottom \
                p pfet $p_width $p_length $p_y0 $p_inner_top] {
            set spec [dict get $stage $side]
            set row [ceral::draw_row $x $y0 $device $width $length [dict get $spec gates] \
                [dict get $spec regions] [list [dict get $stage output]] [dict get $spec top] [dict get $spec bottom]]
            foreach {region direction} [dict get $spec drops] {
                if {$side eq "n"} {
                    set inner [expr {$direction eq "up" ? $n_inner_top : $n_inner_bottom}]
                } else {
                    set inner [expr {$direction eq "up" ? $p_inner_top : $p_inner_bottom}]
                }
                ceral::drop_rail $x $y0 $width $length $spec $region $direction $inner $ring
            }

            # Send the output right and the gate bars left
            lappend lines [list [dict get $stage output] [dict get $row tracks [dict get $stage output]] \
                [dict get $row track_right] [expr {$gap + 1}]]
            foreach bar {top bottom} {
                if {[dict get $spec $bar] eq ""} continue
                lappend lines [list [dict get $spec $bar] [dict get $row tracks gate_$bar] \
                    [dict get $row track_left] $gap]
            }
            set right [expr {max($right, [dict get $row track_right])}]
        }
        set x $right
    }
    set inner_right [expr {$x + 0.1 + $ring_clearance}]

    # Run every line to its column
    set half_line [expr {$track_height / 2.0}]
    set half_via [expr {$via1_size / 2.0}]
    set spans [dict create]
    foreach line $lines {
        lassign $line net y edge gap
        set cx [dict get $column_at "$net $gap"]
        if {$cx > $edge} {
            ceral::rect m1 $edge [expr {$y - $half_line}] [expr {$cx + $line_reach}] [expr {$y + $half_line}]
        } else {
            ceral::rect m1 [expr {$cx - $line_reach}] [expr {$y - $half_line}] $edge [expr {$y + $half_line}]
        }
        ceral::rect m1 [expr {$cx - $line_reach}] [expr {$y - $half_via}] [expr {$cx + $line_reach}] [expr {$y + $half_via}]
        ceral::rect via1 [expr {$cx - $half_via}] [expr {$y - $half_via}] [expr {$cx + $half_via}] [expr {$y + $half_via}]
        dict lappend spans "$net $gap" $y
    }

    # Join a net's columns in several gaps by a met3 line at a height clear of its vias
    set free {}
    for {set y [expr {$ring + 0.4}]} {$y < $p_inner_top} {set y [expr {$y + $logic_met3_pitch}]} {
        lappend free $y
    }
    dict for {net places} $columns {
        if {[llength $places] < 2} continue
        set heights {}
        foreach place $places {
            lappend heights {*}[dict get $spans "$net [lindex $place 0]"]
        }
        set chosen [ceral::clear_height $free $heights $logic_via_clearance]
        if {$chosen eq ""} {
            ceral::fail "no free met3 height is left for net '$net' in $name"
        }
        set free [lsearch -all -inline -not -exact $free $chosen]
        set xs [lmap place $places {lindex $place 1}]
        ceral::rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}] [expr {$chosen - 0.21}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.21}] [expr {$chosen + 0.21}]
        foreach place $places {
            ceral::via_at via2 [lindex $place 1] $chosen
            dict lappend spans "$net [lindex $place 0]" $chosen
        }
    }

    # Draw each column past its last via
    set half_column [expr {$column_width / 2.0}]
    dict for {key heights} $spans {
        lassign $key net gap
        set cx [dict get $column_at $key]
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        ceral::rect m2 [expr {$cx - $half_column}] [expr {$low - 0.2}] [expr {$cx + $half_column}] [expr {$high + 0.2}]
        dict set column_span $net [list $cx $low $high]
    }

    # Close both rings across the whole cell and run their straps to its edges
    set inner_left $ring
    set nring [ceral::draw_ring $inner_left $n_inner_bottom $inner_right $n_inner_top $ring p tap]
    set pring [ceral::draw_ring $inner_left $p_inner_bottom $inner_right $p_inner_top $ring n tap]
    foreach ring_box [list $nring $pring] {
        set y [dict get $ring_box strap_y]
        ceral::rect m1 [dict get $ring_box left] [expr {$y - $half_line}] [dict get $ring_box right] [expr {$y + $half_line}]
    }

    # Label the ports in their order
    set index 1
    foreach port $ports {
        switch -- $port {
            vdd { ceral::ring_pin vdd $pring $index }
            vss { ceral::ring_pin vss $nring $index }
            default {
                lassign [dict get $column_span $port] cx low high
                set y [expr {($low + $high) / 2.0}]
                ceral::pin $port metal2 [expr {$cx - $half_column}] [expr {$y - 0.13}] \
                    [expr {$cx + $half_column}] [expr {$y + 0.13}] $index
            }
        }
        incr index
    }
    ceral::write_gds $name $outdir
    variable logic_widths
    dict set logic_widths $name [dict get $nring right]
    return [dict create width [dict get $nring right] height [dict get $pring top]]
}

# Abut logic cells in a row
#
# Each cell must have been drawn by logic_cell in the same run. The row has no
# ports, since it is drawn for the ring check of abutted cells.

proc ceral::logic_row {name cells outdir} {
    variable logic_widths
    ceral::check_cell_name $name
    if {[llength $cells] < 2} {
        ceral::fail "a row needs at least two cells, got '$cells'"
    }
    foreach cell $cells {
        if {![info exists logic_widths] || ![dict exists $logic_widths $cell]} {
            ceral::fail "cell '$cell' is not a logic cell drawn in this run"
        }
    }

    ceral::new_cell $name
    set x 0.0
    foreach cell $cells {
        ceral::place $cell $x 0
        set x [expr {$x + [dict get $logic_widths $cell]}]
    }
    ceral::write_gds $name $outdir
    return $x
}
