# Model code bench: the Verilog model against transistor-level conversions on the extracted core

# Converts 0.7, 3.0 and 5.3 pF on the extracted core with the ideal bench logic of
# benches/convert.sp, converts the same values through verilog/cdc.v with the weights that the
# cdc sign-off run of this build measured at the same corner, with no offset, and prints
# code_difference, the largest magnitude of the two codes' difference. make verilog-params writes
# those weights from build/signoff/cdc/spec/sar/ into build/verilog/CORNER/cdc_params.vh after the
# cdc run. The bench reads them there, because a fault's copy of the build holds no run folders of
# signoff.

set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner $::env(SIGNOFF_CORNER)
set sensors {0.7e-12 3.0e-12 5.3e-12}
set parameters [file join build verilog $corner cdc_params.vh]

proc progress {text} {
    puts stderr "model_code: $text"
}

proc fail {text} {
    puts stderr "model_code: error: $text"
    exit 1
}

# Take the one code that a run printed
proc one_code {text source} {
    set codes [regexp -all -inline -line {^code = (\d+)$} $text]
    if {[llength $codes] != 2} {
        fail "$source printed [expr {[llength $codes] / 2}] codes where one is needed"
    }
    return [lindex $codes 1]
}

# Find the parameters of the cdc run before anything runs
if {![file readable $parameters]} {
    fail "no parameters $parameters: run signoff run signoff/cdc.toml and make verilog-params first"
}
foreach path [list $header $netlist benches/convert.sp verilog/cdc.v verilog/cdc_core.v verilog/tb_cdc.v] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Convert each value on the extracted core
set channel [open benches/convert.sp]
set bench [read $channel]
close $channel
set body [string range $bench [expr {[string first \n $bench] + 1}] end]
if {[regsub -all -line {^\.param cx=3p$} $body ".param cx=@CX@" body] != 1} {
    fail "benches/convert.sp must set .param cx=3p once"
}
set core_codes {}
foreach cx $sensors {
    set name convert_[string map {. _ - _} $cx]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel "* One conversion of the extracted core at $cx F\n.include $header\n.include $netlist"
    puts -nonewline $channel [string map [list @CX@ $cx] $body]
    close $channel
    progress "converting $cx F on the extracted core"
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"}]} {
        fail "ngspice failed on $deck: see $log"
    }
    set channel [open $log]
    lappend core_codes [one_code [read $channel] $log]
    close $channel
}

# Convert the same values through the model
set model [file join $dir verilog]
file mkdir $model
file copy -force $parameters [file join $model cdc_params.vh]
set channel [open [file join $model sensors.txt] w]
puts $channel [join $sensors \n]
close $channel
progress "converting the same values through verilog/cdc.v"
if {[catch {exec iverilog -g2012 -I $model -o [file join $model run.vvp] \
        verilog/tb_cdc.v verilog/cdc.v verilog/cdc_core.v 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n [file join $model run.vvp] +sensors=[file join $model sensors.txt] 2>@1} output]} {
    fail "the model's run failed: $output"
}
set model_codes {}
foreach {line cx code} [regexp -all -inline -line {^code (\S+) (\d+)$} $output] {
    lappend model_codes $code
}
if {[llength $model_codes] != [llength $sensors]} {
    fail "the model gave [llength $model_codes] codes for [llength $sensors] values"
}

# Print both codes and the largest difference
set largest 0
foreach cx $sensors core $core_codes model $model_codes {
    set label [format %.1f [expr {$cx * 1e12}]]
    set label [string map {. p} $label]
    puts "core_code_$label = $core"
    puts "model_code_$label = $model"
    set largest [expr {max($largest, abs($core - $model))}]
}
puts "code_difference = $largest"
