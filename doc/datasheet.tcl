# Datasheet generator
#
# Writes the converter's datasheet from what the sign-off runs of primitives, cdc, vbuf and vbuf_fc left in
# build/signoff/NAME/spec/, with its plot tables and gnuplot's SVG files. Usage:
#     tclsh doc/datasheet.tcl ROOT OUTPUT
# ROOT holds signoff/, build/signoff/ and doc/crossings.csv, and OUTPUT receives datasheet.md and
# datasheet/, where the layout picture cdc_core.png must already stand. The datasheet names its
# run by the configurations and the version of signoff only, since a date or a commit would differ
# on every run, and rounds every figure to the digits that it prints.

package require csv

set configurations {primitives cdc vbuf vbuf_fc}
set buffers {vbuf vbuf_fc}
set corners {tt ss ff}
set conversion_rate 10e3
set plotted_offset plus_25mv

proc progress {text} {
    puts stderr "datasheet: $text"
}

proc fail {text} {
    puts stderr "datasheet: error: $text"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the [[spec]] and [[corner]] blocks of a configuration
# Each line of such a block must be a key with a number, a string or a boolean. A row's at, the
# conditions that it holds at each corner, is kept as its text.
proc read_blocks {path kind} {
    set blocks {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $text -> name] || [regexp {^\[(\w+)\]$} $text -> name]} {
            if {$inside} {
                lappend blocks $block
            }
            set inside [expr {$name eq $kind}]
            set block [dict create]
            continue
        }
        if {!$inside || $text eq "" || [string match #* $text]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $text -> key value]} {
            dict set block $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(true|false)$} $text -> key value]} {
            dict set block $key [expr {$value eq "true"}]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $text -> key value] && [string is double -strict $value]} {
            dict set block $key $value
        } elseif {[regexp {^at\s*=\s*\{\s*([^\{\}]*[^\s\{\}])\s*\}$} $text -> value]} {
            dict set block at $value
        } elseif {![regexp {^(\w+)\s*=\s*[\[\{]} $text]} {
            fail "$path:$number: cannot read '$text' in a \[\[$kind\]\] block"
        }
    }
    if {$inside} {
        lappend blocks $block
    }
    return $blocks
}

# Read a run's values by row and corner
# A value's place is a corner, a corner with the statistic of its samples or with a row's at
# conditions, or the bounding box.
proc read_values {path} {
    global corners
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            fail "$path:$number: the value of $row is '$value', which is not a number"
        }
        set corner [lindex [split [string trim [lindex [split $where ,] 0]]] 0]
        if {[string match "the bounding box*" $where]} {
            set corner area
        } elseif {$corner ni $corners} {
            fail "$path:$number: $row is at '$where', which is no corner of tt, ss and ff"
        }
        if {![dict exists $values $row $corner]} {
            dict set values $row $corner {}
        }
        dict set values $row $corner [concat [dict get $values $row $corner] [list $value]]
    }
    return $values
}

# Round a figure to the digits that the datasheet prints
proc figure {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3g $value]
    }
    return $text
}

# Print the values at one corner, one figure or their range
proc cell {values corner} {
    if {![dict exists $values $corner]} {
        return ""
    }
    set list [lsort -real [dict get $values $corner]]
    if {[llength $list] == 1} {
        return [figure [lindex $list 0]]
    }
    return "[figure [lindex $list 0]] to [figure [lindex $list end]]"
}

proc limit {row} {
    set low [expr {[dict exists $row min] ? [figure [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [figure [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return "recorded"
}

# Read the pending list, keeping its group headings
proc read_pending {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^#\s*(.+)$} $line -> heading]} {
            lappend rows heading $heading
        } elseif {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            lappend rows $key $reason
        }
    }
    return $rows
}

proc pending_reason {pending key} {
    foreach {name reason} $pending {
        if {$name eq $key} {
            return $reason
        }
    }
    return ""
}

# Write a plot table and draw it with gnuplot
proc plot {folder name title xlabel ylabel series style} {
    global writer
    set items {}
    foreach {label rows} $series {
        set table [file join $folder $name\_$label.dat]
        write_text $table "# $writer\n# $title, $label\n[join $rows \n]\n"
        lappend items "'$table' using 1:2 with $style title '$label'"
    }
    set svg [file join $folder $name.svg]
    set script [join [list "set terminal svg size 800,480 font 'sans,12'" "set output '$svg'" \
        "set title '$title'" "set xlabel '$xlabel'" "set ylabel '$ylabel'" "set grid" \
        "plot [join $items {, }]"] \n]
    if {[catch {exec -ignorestderr gnuplot << $script} message]} {
        fail "gnuplot failed on $name: $message"
    }

    # Say in the SVG that it is generated
    set text [read_text $svg]
    set at [string first "<svg" $text]
    if {$at < 0} {
        fail "gnuplot wrote no SVG to $svg"
    }
    write_text $svg "[string range $text 0 [expr {$at - 1}]]<!-- $writer -->\n[string range $text $at end]"
    return [file tail $svg]
}

# Read the arguments and the runs
lassign $argv root output
if {[llength $argv] != 2} {
    fail "usage: tclsh doc/datasheet.tcl ROOT OUTPUT"
}
set writer "Written by make datasheet (doc/datasheet.tcl) from this run's sign-off tables, do not edit"
set pending [read_pending [file join $root signoff pending]]
set version ""
set rows [dict create]
set values [dict create]
foreach name $configurations {
    set limits [file join $root signoff $name.limits.toml]
    set own [file join $root signoff $name.toml]
    set list {}
    foreach block [read_blocks $limits spec] {
        lappend list [dict merge {stretch 0} $block [dict create kind binding]]
    }
    foreach block [read_blocks $own spec] {
        lappend list [dict merge {stretch 0} $block [dict create kind own]]
    }
    dict set rows $name $list
    dict set corner_table $name [read_blocks $limits corner]

    # Take the run's values, or the pending row that stands for a spec not built
    set table [file join $root build signoff $name spec values.csv]
    set open [pending_reason $pending "$name:spec:run"]
    if {[file exists $table]} {
        dict set values $name [read_values $table]
    } elseif {$open ne ""} {
        dict set values $name [dict create]
    } else {
        fail "no table $table, and signoff/pending holds no row $name:spec:run"
    }
    set report [file join $root build signoff $name report.json]
    if {[file exists $report]} {
        if {![regexp {"version":\s*"([^"]+)"} [read_text $report] -> found]} {
            fail "$report names no version of signoff"
        }
        if {$version ne "" && $found ne $version} {
            fail "the runs come from signoff $version and $found"
        }
        set version $found
    }
}
if {$version eq ""} {
    fail "no run left a report.json in [file join $root build signoff]"
}
progress "read the runs of $configurations, signoff $version"

# Take one row's values, refusing a row that the run did not measure
proc row_values {name row} {
    global values pending
    set key [dict get $row name]
    set measured [dict get $values $name]
    if {[dict exists $measured $key]} {
        return [dict get $measured $key]
    }
    foreach pattern [list "$name:spec:$key" "$name:goals:spec.$key" "$name:spec:run"] {
        set reason [pending_reason $pending $pattern]
        if {$reason ne ""} {
            return [dict create pending $reason]
        }
    }
    fail "the run of $name holds no row $key"
}

proc vdd_at {name corner} {
    global corner_table
    foreach block [dict get $corner_table $name] {
        if {[dict get $block name] eq $corner} {
            return [dict get $block vdd]
        }
    }
    fail "signoff/$name.limits.toml has no corner $corner"
}

# Start the datasheet
set out [list "# Ceral CDC core datasheet" ""]
lappend out "Generated by \`make datasheet\` from the sign-off runs of [join [lmap name $configurations {string cat `signoff/$name.toml`}] {, }] with \`signoff\` $version. Every figure is rounded to the digits printed here. The plots in \`datasheet/\` are drawn from the same run and are not compared with a committed copy." ""

lappend out "## Pins" "" "| pin | direction | description |" "|---|---|---|"
foreach {pin direction text} {
    "vdd, vss" supply "1.8 V core supply and ground"
    vref supply "DAC reference, tied to vdd in this release"
    vcm input "0.9 V common-mode reference"
    "cxp, cxn" analog "sensor terminals"
    "s1, s2" input "sample and convert phases, active high"
    "b9 to b0" input "bit controls, 1 switches the X capacitor to ground and the Y capacitor to VREF"
    clk input "comparator clock, evaluates on the rising edge"
    "outp, outn" output "comparator decision, held by the SR latch until the next evaluation"
} {
    lappend out "| $pin | $direction | $text |"
}
lappend out ""

lappend out "## Operating conditions" "" "| condition | value |" "|---|---|"
lappend out "| supply vdd | 1.62 to 1.98 V |" "| temperature | -40 to 85 C |"
set corner_text [lmap block [dict get $corner_table cdc] {
    set text "[dict get $block name] ([dict get $block process], [dict get $block vdd] V, [dict get $block temp] C"
    if {[dict exists $block res]} {
        append text ", [dict get $block res] R and C"
    }
    string cat $text ")"
}]
lappend out "| corners signed off | [join $corner_text {, }] |"
lappend out "| sensor Cx between cxp and cxn | 0 to 6 pF |" "| stray from each sensor pin to vss | at most 1 pF |"
lappend out "| vref | on vdd, decoupled by at least 10 nF to vss near the pins, which holds the 7.2 pC of an MSB step (4 pF at 1.8 V) to under 1 mV |"
lappend out "| vcm | 0.9 V from \`vbuf\` or \`vbuf_fc\`, a follower of a 0.9 V reference with 100 nA into \`ibias\`, or from a source that sinks the reset switches' leakage |" ""

lappend out "## Timing of one conversion at 10 kS/s" ""
lappend out "The SAR logic runs this sequence from a 4 MHz clock, from t0, the rising clock edge that samples \`start\`. The Verilog model \`verilog/cdc.v\` follows it, and its misuse limits (\`doc/verilog.md\`) hold the core to at least 50 ns between \`s1\` and \`s2\` and 0.5 us from a change of the bits to the clock." ""
lappend out "| phase | duration | note |" "|---|---|---|"
lappend out "| sampling | 5 us, 20 clock periods | s1 high from t0, the MSB cleared 125 ns after t0 and the other bits 1 us later |"
lappend out "| non-overlap | 125 ns | s2 rises on the falling clock edge after s1 falls, so s1 and s2 are never high together |"
lappend out "| bit cycle | 1 us each, 4 clock periods, 10 in all from t0 + 5.25 us | the bit is set as its cycle begins, the DAC settles for 0.5 us, the comparator clock is high from 0.5 to 0.75 us, and the decision is kept at 1 us as the next bit is set |"
lappend out "| end of conversion | at t0 + 15.375 us | s2 falls and done rises 125 ns after the tenth bit is kept, and b holds the code until the next start |"
lappend out "| idle | 84.625 us | s1 and s2 low, drivers static, comparator reset |" ""

# Give a row's three corner cells, or its area, or what stands for it
proc corner_cells {measured pending_text} {
    if {[dict exists $measured pending]} {
        return "$pending_text | |"
    } elseif {[dict exists $measured area]} {
        return "[cell $measured area] | |"
    }
    return "[cell $measured tt] | [cell $measured ss] | [cell $measured ff]"
}

# Print every row with its limit and figures
proc row_table {name kinds} {
    global rows
    set lines [list "| row | what it holds | limit | tt | ss | ff | unit |" "|---|---|---|---|---|---|---|"]
    foreach row [dict get $rows $name] {
        set kind [expr {[dict get $row stretch] ? "stretch" : [dict get $row kind]}]
        if {$kind ni $kinds} {
            continue
        }
        set measured [row_values $name $row]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        if {[dict exists $row at]} {
            append about ", at [dict get $row at]"
        }
        set pending_text [expr {[dict exists $measured pending] ? "not measured: [dict get $measured pending]" : ""}]
        lappend lines "| [dict get $row name] | $about | [limit $row] | [corner_cells $measured $pending_text] | $unit |"
    }
    return $lines
}

lappend out "## Specification of the core" ""
lappend out "Binding rows are the customer's specification, own rows the design's, and stretch rows are printed and gate nothing. A figure that holds several values at a corner (samples, or several points of one bench) is printed as their range." ""
foreach {title kinds} {"Binding rows" binding "Own rows" own "Stretch rows" stretch} {
    lappend out "### $title" "" {*}[row_table cdc $kinds] ""
}

# Give the energy and the figure of merit at each corner
lappend out "## Energy per conversion" ""
lappend out "E = I VDD / f_s with I the power bench's mean current from vdd, vref and vcm (vcm's share counted at VDD) and f_s = 10 kS/s. The Walden figure of merit is FOM = E / 2^ENOB, with the ENOB of the enob row." ""
lappend out "| corner | I (uA) | VDD (V) | ENOB (bit) | E (pJ) | FOM (fJ per step) |" "|---|---|---|---|---|---|"
foreach corner $corners {
    set current [row_values cdc [dict create name supply_current]]
    set enob [row_values cdc [dict create name enob]]
    if {[dict exists $current pending] || [dict exists $enob pending]} {
        fail "the energy needs the rows supply_current and enob of the cdc run"
    }
    set amperes [expr {[lindex [dict get $current $corner] 0] * 1e-6}]
    set bits [lindex [dict get $enob $corner] 0]
    set vdd [vdd_at cdc $corner]
    set energy [expr {$amperes * $vdd / $conversion_rate}]
    set merit [expr {$energy / pow(2.0, $bits)}]
    lappend out "| $corner | [figure [expr {$amperes * 1e6}]] | $vdd | [figure $bits] | [figure [expr {$energy * 1e12}]] | [figure [expr {$merit * 1e15}]] |"
}
lappend out ""

# Give the comparator's figures and the area
lappend out "## Comparator" "" "| row | tt | ss | ff | unit |" "|---|---|---|---|---|"
foreach key {offset systematic_offset comparator_noise decision_time} {
    set measured [row_values cdc [dict create name $key]]
    set unit ""
    foreach row [dict get $rows cdc] {
        if {[dict get $row name] eq $key} {
            set unit [dict get $row unit]
        }
    }
    lappend out "| $key | [cell $measured tt] | [cell $measured ss] | [cell $measured ff] | $unit |"
}
lappend out ""
set area [row_values cdc [dict create name area]]
lappend out "## Area" "" "The core's bounding box is [cell $area area] um2. The picture is rendered by \`doc/layout_picture.py\` from the signed-off GDS." "" "!\[Layout of cdc_core\](datasheet/cdc_core.png)" ""

# Give the buffers' section
lappend out "## VCM buffers" ""
lappend out "Two buffers can drive \`vcm\` as a unity-gain follower, with \`fb\` tied to \`out\`. \`vbuf\` is a two-stage Miller op-amp with a simple pair and mirror load, and \`vbuf_fc\` puts a folded cascode before the same kind of output stage. The kick bench runs each on the extracted core, and the row front_supply counts the core's current too. Their design notes are \`doc/vbuf.md\` and \`doc/vbuf_fc.md\`, and the second says which buffer the converter takes." ""

# Compare the buffers, each from its own run
# Each row must be measured or pending in both runs, with one unit.
lappend out "### The two buffers side by side" ""
set header "| figure | unit |"
set rule "|---|---|"
foreach buffer $buffers {
    foreach corner $corners {
        append header " $buffer $corner |"
        append rule "---|"
    }
}
lappend out $header $rule
foreach {key text} {
    supply "current of the buffer and its bias"
    front_supply "current of core, buffer and bias"
    loop_gain "loop gain, the worse of s1 high and low"
    phase_margin_high "phase margin, s1 high"
    phase_margin_low "phase margin, s1 low"
    unity "unity-gain frequency, the lower of s1 high and low"
    kick_settling "kick error at the end of sampling"
    offset "offset, mean less and plus 3 sigma of 40 samples"
    area "area"
} {
    set units {}
    set line ""
    foreach buffer $buffers {
        set found {}
        foreach row [dict get $rows $buffer] {
            if {[dict get $row name] eq $key} {
                set found $row
            }
        }
        if {$found eq ""} {
            fail "signoff/$buffer.toml has no row $key to compare"
        }
        lappend units [expr {[dict exists $found unit] ? [dict get $found unit] : ""}]
        append line " [corner_cells [row_values $buffer $found] {not measured}] |"
    }
    if {[lindex $units 0] ne [lindex $units 1]} {
        fail "the row $key is in units '[join $units {' and '}]' in the runs of [join $buffers { and }]"
    }
    lappend out "| $text | [lindex $units 0] |$line"
}
lappend out ""

# Give each buffer's rows
foreach buffer $buffers {
    lappend out "### Rows of $buffer" "" {*}[row_table $buffer {binding own stretch}] ""
}

# Give the crossings that were run
set crossings [split [string trim [read_text [file join $root doc crossings.csv]]] \n]
if {[lindex $crossings 0] ne "bench,figure,crossing,value,run"} {
    fail "doc/crossings.csv does not start with the header bench,figure,crossing,value,run"
}
lappend out "## Crossings" "" "Each block's shortest bench was run once outside CI at the four crossings of the specified ranges.\
    The sar rows come from the behavioural SAR loop of \`benches/sar.tcl\`, which holds the extracted capacitors and no\
    switches, with 1 pF from each sensor pin to vss. The small_sensor rows are transistor-level conversions on the\
    extracted core with no pin strays." ""
lappend out "| bench | figure | crossing | value | run |" "|---|---|---|---|---|"
foreach line [lrange $crossings 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 3]]} {
        fail "doc/crossings.csv: cannot read '$line'"
    }
    lassign $fields bench name crossing value run
    lappend out "| $bench | $name | $crossing | [figure $value] | $run |"
}
lappend out ""

# Give every open item in plain words
lappend out "## Open items and listed misses" "" "These rows of \`signoff/pending\` stand, so no release is signed off while they do."
foreach {key reason} $pending {
    if {$key eq "heading"} {
        if {![string match "Open items*" $reason]} {
            lappend out "" "### $reason" ""
        }
        continue
    }
    lappend out "- \`$key\`: $reason"
}
lappend out ""

# Draw the plots from the sar bench's tables
set plots [file join $output datasheet]
file mkdir $plots
if {![file exists [file join $plots cdc_core.png]]} {
    fail "no layout picture [file join $plots cdc_core.png]"
}
set transfer {}
set dnl {}
set inl {}
foreach corner $corners {
    set table [file join $root build signoff cdc spec sar $corner linearity_$plotted_offset.txt]
    set lines [split [string trim [read_text $table]] \n]
    if {[llength $lines] < 100} {
        fail "$table holds [llength $lines] codes"
    }
    set edges {}
    set widths {}
    set errors {}
    foreach line $lines {
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]
                || ![string is double -strict [lindex $line 3]]} {
            fail "$table: cannot read '$line'"
        }
        lassign $line code edge step_error integral_error
        lappend edges "[format %.4f [expr {$edge * 1e12}]] $code"
        lappend widths "$code $step_error"
        lappend errors "$code $integral_error"
    }
    lappend transfer $corner $edges
    lappend dnl $corner $widths
    lappend inl $corner $errors
}
set transfer_svg [plot $plots transfer "Transfer curve, code transitions at +25 mV of comparator offset" "Cx (pF)" code $transfer steps]
set dnl_svg [plot $plots dnl "DNL by code at +25 mV of comparator offset" code "DNL (LSB)" $dnl lines]
set inl_svg [plot $plots inl "INL by code against the end-point line, +25 mV of comparator offset" code "INL (LSB)" $inl lines]
set table [file join $root build signoff cdc spec sar tt spectrum_$plotted_offset.txt]
set bins {}
foreach line [split [string trim [read_text $table]] \n] {
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        fail "$table: cannot read '$line'"
    }
    lappend bins "[lindex $line 1] [lindex $line 2]"
}
set spectrum_svg [plot $plots spectrum "Spectrum of the coherent sine at tt, against the signal" "frequency / f_s" "level (dB)" [list tt $bins] lines]

lappend out "## Plots" ""
lappend out "The plots come from the sar bench's loop on the measured weights without mismatch, with the comparator offset at +25 mV, the specification's bound." ""
foreach svg [list $transfer_svg $dnl_svg $inl_svg $spectrum_svg] {
    lappend out "!\[[file rootname $svg]\](datasheet/$svg)" ""
}

write_text [file join $output datasheet.md] "[join $out \n]"
progress "wrote [file join $output datasheet.md] and the plots in $plots"
