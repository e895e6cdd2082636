# Ceral rules, checks and drawing helpers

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

# Run a generator script, exiting non-zero on any error

proc ceral::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
