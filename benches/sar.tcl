# SAR bench: measure the extracted core, then run the SAR loop on the figures

# The weights, mid parasitic and mid coupling come from the capacitors of the extracted netlist,
# with the MIM value of a one-device run, as the cdac bench defines them; the pin and top-plate
# loads from charges on the extracted core; the comparator noise from .noise of its input stage
# as the comparator bench takes it; and the leakage drift as the settle bench takes it.
# analysis/sar.py then runs the loop on them.

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vref $::env(SIGNOFF_VDD)
set vcm 0.9
set sides {x y}
set bits {9 8 7 6 5 4 3 2 1 0}
set upper_bits {9 8 7 6 5}
set lower_bits {4 3 2 1 0}
set stray 1e-12
set old_mismatch_percent_um 2.8

# Time the load run: a pin alone charges at once, a joined pin through s2
set window 1e-6
set lead 0.1e-6
set pin_window 50e-9
set pin_lead 10e-9
set joined_step 0.1

# Name the comparator's nodes in the extracted core
set stage_nodes {topx inp topy inn xc_p p xc_q q xc_xstage_tail tail clk clk vss vss vdd vdd}
set tail xc_xstage_tail

proc progress {text} {
    puts stderr "sar: $text"
}

proc fail {text} {
    puts stderr "sar: error: $text"
    exit 1
}

# Check a figure before use
proc finite {name value} {
    if {[regexp -nocase {nan|inf} $value] || ![string is double -strict $value]} {
        fail "$name is not a finite number: $value"
    }
    return $value
}

# Add up a list
proc sum {values} {
    return [tcl::mathop::+ 0.0 {*}$values]
}

# Read a SPICE value with its scale suffix
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> number suffix]} {
        fail "cannot read the value '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Run one deck and read its figures
proc run_deck {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set file [open $deck w]
    puts $file $text
    close $file
    progress "running $name.sp"
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        fail "ngspice failed on $name.sp after $seconds s: see $log"
    }
    progress "$name.sp took $seconds s"
    set figures [dict create]
    set file [open $log]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    close $file
    return $figures
}

# Take one figure of a run
proc figure {figures name deck} {
    if {![dict exists $figures $name]} {
        fail "$deck.sp printed no $name"
    }
    return [finite $name [dict get $figures $name]]
}

# Read the netlist's capacitors
proc read_capacitors {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set elements {}
    set mims {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] < 4} {
            continue
        }
        lassign $fields name a b value
        if {[string index $name 0] eq "c"} {
            lappend elements $a $b [spice_value $value]
        } elseif {[string index $name 0] eq "x" && [lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set size [dict create w 1 l 1]
            foreach field [lrange $fields 4 end] {
                if {[regexp {^([wl])=(\S+)$} $field -> key number]} {
                    dict set size $key [spice_value $number]
                }
            }
            lappend mims $a $b [dict get $size w] [dict get $size l]
        }
    }
    return [list $elements $mims]
}

# Add a capacitance between two nodes
proc add_between {pairs a b value} {
    if {$a eq $b} {
        return $pairs
    }
    dict set pairs [lsort [list $a $b]] [expr {[between $pairs $a $b] + $value}]
    return $pairs
}

# Read the capacitance between two nodes
proc between {pairs a b} {
    set key [lsort [list $a $b]]
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return 0.0
}

# Sum the capacitance at one node
proc at_node {pairs node} {
    set total 0.0
    dict for {key value} $pairs {
        if {$node in $key} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Copy the comparator's input stage
# The stage is every transistor on the tail node, with the capacitors from the tail to its nets.
proc stage_subcircuit {path} {
    global stage_nodes tail
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set lines {}
    set devices 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind eq "x" && [string match sky130_fd_pr__?fet_* [lindex $fields 5]] && $tail in [lrange $fields 1 4]} {
            foreach node [lrange $fields 1 4] {
                if {![dict exists $stage_nodes $node]} {
                    fail "stage device [lindex $fields 0] reaches $node outside the input stage"
                }
            }
            set renamed [lmap node [lrange $fields 1 4] {dict get $stage_nodes $node}]
            lappend lines [join [list [lindex $fields 0] {*}$renamed {*}[lrange $fields 5 end]]]
            incr devices
        } elseif {$kind eq "c" && $tail in [lrange $fields 1 2] && [dict exists $stage_nodes [lindex $fields 1]]
                  && [dict exists $stage_nodes [lindex $fields 2]]} {
            set renamed [lmap node [lrange $fields 1 2] {dict get $stage_nodes $node}]
            lappend lines [join [list [lindex $fields 0] {*}$renamed {*}[lrange $fields 3 end]]]
        }
    }
    if {$devices == 0} {
        fail "no device of the comparator's input stage (on $tail) in $path"
    }
    progress "input stage: $devices devices from the netlist"
    return [join [list ".subckt sar_stage inp inn clk p q vss vdd" {*}$lines ".ends sar_stage"] \n]
}

# Make a step list of a pwl source
proc pwl {start changes} {
    set points [list 0 $start]
    set level $start
    foreach {time value} $changes {
        lappend points $time $level [expr {$time + 10e-9}] $value
        set level $value
    }
    return "pwl($points)"
}

# Start a deck with the core and its supplies
# midx and midy reach capacitors only, so a transient's operating point holds them at VCM with .ic,
# as the core's benches do. A plain op or noise analysis ignores .ic and falls back to a transient
# from zero for them. The noise deck's figures come from its copied input stage, whose nodes all
# have a DC path, so the fallback does not move them.
proc core_deck {title} {
    global header netlist vcm
    return [join [list "* $title" ".include $header" ".include $netlist" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Vcm vcm 0 $vcm" \
        "Xcore vdd vss vdd vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core" \
        ".ic v(xcore.midx)=$vcm v(xcore.midy)=$vcm"] \n]
}

# Read the capacitors of the netlist
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
progress "reading capacitors of $netlist"
lassign [read_capacitors $netlist] elements mims
if {[llength $mims] == 0} {
    fail "no cap_mim_m3_1 device in $netlist"
}
set sizes [lsort -unique [lmap {a b w l} $mims {list $w $l}]]
if {[llength $sizes] > 1} {
    fail "MIM devices of several sizes ($sizes), where the loop's mismatch takes one unit"
}

# Value the unit MIM at the corner
lassign [lindex $sizes 0] width length
set figures [run_deck mim [join [list "* One MIM device at the corner" ".include $header" \
    "Xmim m 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length" "Rmim m 0 1" ".control" "op" \
    "let mim = @c.xmim.c1\[capacitance\]" "echo mim = \$&mim" ".endc" ".end"] \n]]
set mim [figure $figures mim mim]
set unit_area [expr {$width * $length}]

# Sum the capacitance of each node pair
set pairs [dict create]
foreach {a b value} $elements {
    set pairs [add_between $pairs $a $b $value]
}
foreach {a b w l} $mims {
    set pairs [add_between $pairs $a $b $mim]
}

# Weigh each array as the cdac bench does
# A bit's weight is the charge into its top plate, held, for 1 V on the bit's bottom plates with
# every other net held and mid floating. The mid parasitic is all of mid's capacitance but Cs and
# the lower groups, and the coupling is mid to top less the weight of the one-unit upper group.
foreach side $sides {
    set top top$side
    set mid mid$side
    foreach node [list $top $mid {*}[lmap bit $bits {string cat b $side $bit}]] {
        if {[at_node $pairs $node] <= 0} {
            fail "no capacitance at $node in $netlist"
        }
    }
    set mid_total($side) [at_node $pairs $mid]
    set bridge($side) [between $pairs $mid $top]
    set mid_lower [sum [lmap bit $lower_bits {between $pairs $mid b$side$bit}]]
    set mid_parasitic($side) [expr {$mid_total($side) - $bridge($side) - $mid_lower}]
    foreach bit $bits {
        set weight($side,$bit) [expr {[between $pairs $top b$side$bit]
            + $bridge($side) * [between $pairs $mid b$side$bit] / $mid_total($side)}]
    }
    set scaling($side) $weight($side,5)
    set mid_coupling($side) [expr {$bridge($side) - $scaling($side)}]
}

# Measure the pin and top-plate loads on the core
# Both pins are held by sources, s1 stays open and the clock low. With s2 open each pin steps
# from its sampled level to VCM and back, then s2 joins each pin to its top plate, and the pins
# step by 0.1 V and back. Each capacitance is the difference of the charges of a step and its
# return over equal windows, so a steady leakage current cancels. A joined step is taken over one
# bit cycle. A lone pin's is taken over 50 ns, because at ff the off s2 gate leaks enough to
# charge the floating top plate from the pin within a bit cycle, in one direction only.
set begin [expr {$window / 2}]
set pin_times [list $begin [expr {$begin + $window}] [expr {$begin + 2 * $window}]]
set join_time [expr {$begin + 2.5 * $window}]
set joined_times [list [expr {$begin + 4 * $window}] [expr {$begin + 5 * $window}]]
set stop [expr {$begin + 6 * $window}]
set high [expr {$vcm + $joined_step}]
set vp_changes [list [lindex $pin_times 0] $vcm [lindex $pin_times 1] $vref [lindex $pin_times 2] $vcm \
    [lindex $joined_times 0] $high [lindex $joined_times 1] $vcm]
set vn_changes [list [lindex $pin_times 0] $vcm [lindex $pin_times 1] 0 [lindex $pin_times 2] $vcm \
    [lindex $joined_times 0] $high [lindex $joined_times 1] $vcm]
set lines [list [core_deck "Pin and top-plate loads of the extracted core"] \
    "Vs1 s1 0 0" "Vclk clk 0 0" \
    "Vs2 s2 0 pwl(0 0 $join_time 0 [expr {$join_time + 1e-9}] \{vdd\})" \
    "Vp cxp 0 [pwl $vref $vp_changes]" "Vn cxn 0 [pwl 0 $vn_changes]" \
    {*}[lmap bit $bits {string cat "Vb$bit b$bit 0 0"}] \
    ".option reltol=1e-6" ".control" "tran 0.1n $stop 0 1n"]
foreach pin {p n} {
    foreach time [concat [lrange $pin_times 0 1] $joined_times] name {pin_a pin_b joined_a joined_b} \
            before [list $pin_lead $pin_lead $lead $lead] length [list $pin_window $pin_window $window $window] {
        set from [expr {$time - $before}]
        set to [expr {$from + $length}]
        lappend lines "meas tran q_${pin}_$name integ i(v$pin) from=$from to=$to" "echo q_${pin}_$name = \$&q_${pin}_$name"
    }
}
lappend lines ".endc" ".end"
set figures [run_deck loads [join $lines \n]]

# Take the pin and joined capacitances from the charges
proc capacitance {figures name step} {
    set first [figure $figures ${name}_a loads]
    set second [figure $figures ${name}_b loads]
    return [expr {abs($first - $second) / (2 * $step)}]
}

foreach side $sides pin {p n} sampled [list $vref 0] {
    set pin_cap($side) [capacitance $figures q_${pin}_pin [expr {abs($sampled - $vcm)}]]
    set joined($side) [capacitance $figures q_${pin}_joined $joined_step]
}

# Place the weights in the model's arrays
# Upper groups are their weights. Each lower group is its weight scaled back through the mid
# node's divider, so the model's weights are the netlist's, direct couplings to top included.
# C_A is the array seen at the top plate, and the rest of the joined load, less the pin, is the
# top-plate parasitic.
foreach side $sides {
    set divider [expr {$mid_total($side) / $bridge($side)}]
    set upper($side) [lmap bit $upper_bits {set weight($side,$bit)}]
    set lower($side) [lmap bit $lower_bits {expr {$weight($side,$bit) * $divider}}]
    set under [expr {[sum $lower($side)] + $mid_parasitic($side)}]
    set c_a($side) [expr {[sum $upper($side)] + $bridge($side) * $under / ($under + $bridge($side))}]
    set top_parasitic($side) [expr {$joined($side) - $pin_cap($side) - $c_a($side)}]
    if {$top_parasitic($side) < 0} {
        fail "top$side parasitic comes out negative ([expr {$top_parasitic($side) * 1e15}] fF)"
    }
    set full_scale($side) [expr {[sum [lmap bit $bits {set weight($side,$bit)}]] + $weight($side,0)}]
}

# Take the unit as the cdac bench does, a 32nd of the full scale, for X and Y together
set unit [expr {($full_scale(x) + $full_scale(y)) / 64}]
progress "unit [format %.3f [expr {$unit * 1e15}]] fF from the measured full scales"

# Measure the comparator noise
# On the core, with both top plates held at VCM through s2, the clock's second rising edge
# starts an integration that ends when the mean of x and y has fallen by 50 mV. The input is
# zero rather than the comparator's offset, which the extracted core has no mismatch to give. A copy of the
# input stage from the netlist, its drains held at the mean of p and q over that window, gives
# the input-referred noise integrated over five decades up to 1/(2 T_int).
set lines [list [core_deck "Input-referred noise of the core's comparator"] \
    "Vs1 s1 0 0" "Vs2 s2 0 \{vdd\}" "Vp cxp 0 $vcm" "Vn cxn 0 $vcm" \
    {*}[lmap bit $bits {string cat "Vb$bit b$bit 0 0"}] \
    "Vclk clk 0 pulse(0 \{vdd\} 100n 0.1n 0.1n 99.9n 200n)" \
    [stage_subcircuit $netlist] \
    "Xstage sinp sinn vdd sp sq vss vdd sar_stage" \
    "Vsdiff sdiff 0 dc 0 ac 1" "Esp sinp vcm sdiff 0 0.5" "Esn sinn vcm sdiff 0 -0.5" \
    "Vbias bias 0 \{vdd\}" "Vsp bias sp 0" "Vsq bias sq 0" "Hp op 0 Vsp 1" "Hn on 0 Vsq 1"]
lappend lines {.control
op
let half = v(vdd) / 2
set half = "$&half"
let top = v(vdd)
set top = "$&top"
tran 50p 400n
let xy = (v(xcore.xc_x) + v(xcore.xc_y)) / 2
let pq = (v(xcore.xc_p) + v(xcore.xc_q)) / 2
let xy_end = $top - 50m
meas tran tstart when v(clk) = $half rise=2
meas tran tend when xy = $&xy_end fall=1 td=300n
let tint = tend - tstart
echo integration_s = $&tint
meas tran stage_bias_v avg pq from=$&tstart to=$&tend
echo stage_bias_v = $&stage_bias_v
set bias = "$&stage_bias_v"
let fmax = 1 / (2 * tint)
let fmin = fmax / 1e5
set fmax = "$&fmax"
set fmin = "$&fmin"
alter vbias dc = $bias
op
noise v(op,on) vsdiff dec 20 $fmin $fmax
let noise_v = inoise_total
set noise_v = "$&noise_v"
setplot previous
let fend = frequency[length(frequency) - 1]
let grid_error = abs(fend / $fmax - 1)
echo grid_error = $&grid_error
echo noise_v = $noise_v
.endc
.end}
set figures [run_deck noise [join $lines \n]]
set noise [figure $figures noise_v noise]
set integration [figure $figures integration_s noise]
if {[figure $figures grid_error noise] > 1e-6} {
    fail "the noise sweep stopped short of 1/(2 T_int)"
}
if {!($noise > 0)} {
    fail "the comparator noise comes out as $noise V"
}

# Measure the leakage drift
# As the settle bench does: at the 511 to 512 transition with the MSB alone on, the clock low
# and the top plates floating for nine bit cycles.
set cpp [expr {$pin_cap(x) + $stray}]
set cpn [expr {$pin_cap(y) + $stray}]
set transition [expr {($weight(x,9) + $weight(y,9)) / 2 - ($cpp + $cpn) / 4}]
set lines [list [core_deck "Leakage drift of the floating top plates"] \
    "Cpp cxp vss $stray" "Cpn cxn vss $stray" "Cx cxp cxn $transition" \
    "Vs1 s1 0 pwl(0 \{vdd\} 10n \{vdd\} 11n 0)" "Vs2 s2 0 pwl(0 0 60n 0 61n \{vdd\})" \
    "Vb9 b9 0 pwl(0 0 60n 0 61n \{vdd\})" \
    {*}[lmap bit [lrange $bits 1 end] {string cat "Vb$bit b$bit 0 0"}] \
    "Vclk clk 0 0" ".option reltol=1e-4"]
lappend lines {.control
tran 10n 10.06u
let difference = v(xcore.topx) - v(xcore.topy)
meas tran drift_start find difference at=1.06u
meas tran drift_end find difference at=10.06u
let drift_v_per_bit = (drift_end - drift_start) / 9
echo drift_v_per_bit = $&drift_v_per_bit
.endc
.end}
set figures [run_deck drift [join $lines \n]]
set drift [figure $figures drift_v_per_bit drift]

# Format values in farads
proc farads {values} {
    return [join [lmap value $values {format %.6e $value}] " "]
}

# Write the loop's input
proc write_input {path percent} {
    global vref vcm unit upper lower scaling mid_parasitic mid_coupling top_parasitic cpp cpn noise drift unit_area
    set file [open $path w]
    puts $file "# SAR loop input measured by benches/sar.tcl at $::env(SIGNOFF_CORNER)"
    puts $file ""
    foreach {name value} [list vref $vref vcm $vcm unit_f [farads $unit] \
            x_upper_f [farads $upper(x)] x_lower_f [farads $lower(x)] x_scaling_f [farads $scaling(x)] \
            y_upper_f [farads $upper(y)] y_lower_f [farads $lower(y)] y_scaling_f [farads $scaling(y)] \
            midx_parasitic_f [farads $mid_parasitic(x)] midy_parasitic_f [farads $mid_parasitic(y)] \
            midx_coupling_f [farads $mid_coupling(x)] midy_coupling_f [farads $mid_coupling(y)] \
            topx_parasitic_f [farads $top_parasitic(x)] topy_parasitic_f [farads $top_parasitic(y)] \
            cpp_f [farads $cpp] cpn_f [farads $cpn] noise_v [format %.6e $noise] \
            drift_v_per_bit [format %.6e $drift] seed 1 \
            unit_area_um2 [format %.4f $unit_area] mismatch_samples 40 \
            mismatch_percent_um $percent] {
        puts $file "$name = $value"
    }
    close $file
}

# Run the loop and read its figures
proc run_loop {name percent args} {
    global dir root
    set input [file join $dir $name.txt]
    write_input $input $percent
    progress "running the SAR loop on $input"
    if {[catch {exec -ignorestderr python3 [file join $root analysis sar.py] $input {*}$args 2>@ stderr} output]} {
        fail "analysis/sar.py failed on $input: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

set loop [run_loop sar_input 0.47 --codes $dir]
set old [run_loop sar_input_old_mismatch $old_mismatch_percent_um]

# Print the figures
foreach name {enob dnl_max_lsb inl_max_lsb gain_error_pct missing_codes} {
    puts "$name = [figure $loop $name sar_input]"
}
puts "dnl_old_mismatch_lsb = [figure $old dnl_max_lsb sar_input_old_mismatch]"
puts "noise_uv = [format %.2f [expr {$noise * 1e6}]]"
puts "integration_ns = [format %.3f [expr {$integration * 1e9}]]"
puts "drift_uv_per_bit = [format %.4f [expr {$drift * 1e6}]]"
puts "unit_ff = [format %.3f [expr {$unit * 1e15}]]"
foreach side $sides {
    foreach bit $bits {
        puts "weight_${side}${bit}_ff = [format %.3f [expr {$weight($side,$bit) * 1e15}]]"
    }
    puts "c_a_${side}_pf = [format %.5f [expr {$c_a($side) * 1e12}]]"
    puts "top${side}_parasitic_ff = [format %.2f [expr {$top_parasitic($side) * 1e15}]]"
    puts "mid${side}_parasitic_units = [format %.4f [expr {$mid_parasitic($side) / $unit}]]"
    puts "mid${side}_coupling_ff = [format %.4f [expr {$mid_coupling($side) * 1e15}]]"
}
puts "cxp_parasitic_ff = [format %.2f [expr {$pin_cap(x) * 1e15}]]"
puts "cxn_parasitic_ff = [format %.2f [expr {$pin_cap(y) * 1e15}]]"
