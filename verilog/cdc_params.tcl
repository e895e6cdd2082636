# Verilog parameters of one corner
#
# Writes the parameter list of cdc_core (and cdc) from a record that benches/sar.tcl measured,
# for a test bench to include inside its #( ) of the model. Usage:
#     tclsh verilog/cdc_params.tcl SAR_INPUT HEADER
# The offset is 0, because the drawn comparator's offset without mismatch is about 0.1 LSB (the
# row systematic_offset) and the record holds none.

proc fail {text} {
    puts stderr "cdc_params: error: $text"
    exit 1
}

# Read the record's name = value lines
proc read_record {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set values [dict create]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> name rest]} {
            fail "$path:$number: not a 'name = value' line: $text"
        }
        foreach field $rest {
            if {![string is double -strict $field]} {
                fail "$path:$number: $name holds '$field', which is not a number"
            }
        }
        dict set values $name $rest
    }
    close $channel
    return $values
}

# Take one value of a name, refusing a missing one or a count that is wrong
proc value {values name count {index 0}} {
    if {![dict exists $values $name]} {
        fail "the record has no $name"
    }
    set fields [dict get $values $name]
    if {[llength $fields] != $count} {
        fail "$name holds [llength $fields] values where $count are needed"
    }
    return [lindex $fields $index]
}

lassign $argv source target
if {[llength $argv] != 2} {
    fail "usage: tclsh verilog/cdc_params.tcl SAR_INPUT HEADER"
}
set values [read_record $source]

# Name the parameters from bit 9 down
# The upper groups hold bits 9 to 5 and the lower groups bits 4 to 0, each from its largest.
set parameters [list VREF [value $values vref 1] VCM [value $values vcm 1] UNIT [value $values unit_f 1]]
foreach side {x y} {
    set name [string toupper $side]
    foreach bit {9 8 7 6 5} index {0 1 2 3 4} {
        lappend parameters $name$bit [value $values ${side}_upper_f 5 $index]
    }
    foreach bit {4 3 2 1 0} index {0 1 2 3 4} {
        lappend parameters $name$bit [value $values ${side}_lower_f 5 $index]
    }
    lappend parameters ${name}S [value $values ${side}_scaling_f 1]
}
foreach side {x y} {
    set name [string toupper $side]
    lappend parameters MID${name}_PARASITIC [value $values mid${side}_parasitic_f 1]
    lappend parameters MID${name}_COUPLING [value $values mid${side}_coupling_f 1]
    lappend parameters TOP${name}_PARASITIC [value $values top${side}_parasitic_f 1]
}
lappend parameters CPP [value $values cpp_f 1] CPN [value $values cpn_f 1] OFFSET 0.0

# Write the list
set lines [list "// Parameters of cdc_core from $source, written by verilog/cdc_params.tcl, do not edit"]
set entries [lmap {name number} $parameters {string cat "    .$name\($number\)"}]
lappend lines [join $entries ",\n"]
file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $lines \n]
close $channel
puts stderr "cdc_params: wrote $target"
