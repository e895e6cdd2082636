# Buffer variant of a vbuf bench
#
# Writes a copy of one of the vbuf benches with the buffer's subcircuit name changed on every
# instance line that ends in vbuf, and nothing else. Usage:
#     tclsh benches/buffer_variant.tcl DECK OUTPUT CELL

source [file join [file dirname [info script]] variant.tcl]
set variant::name buffer_variant

if {[llength $argv] != 3} {
    fail "usage: tclsh benches/buffer_variant.tcl DECK OUTPUT CELL"
}
set cell [lindex $argv 2]
if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
    fail "cell '$cell' is not a subcircuit name"
}
lassign [variant::read_source [lrange $argv 0 1] "tclsh benches/buffer_variant.tcl DECK OUTPUT CELL"] \
    source target text

# Rename the buffer on each instance line
set lines [split $text \n]
set count 0
set renamed {}
foreach line $lines {
    if {[regexp {^(X\S+(?:\s+\S+)+)\s+vbuf\s*$} $line -> head]} {
        set line "$head $cell"
        incr count
    } elseif {[regexp {^X.*\mvbuf\M} $line]} {
        fail "$source names vbuf on an instance line that does not end with it: $line"
    }
    lappend renamed $line
}
if {$count == 0} {
    fail "$source has no instance line that ends in vbuf"
}

# Say how the copy was written, under the title
set note "* Written by benches/buffer_variant.tcl from $source for $cell, do not edit"
set deck [join [linsert $renamed 1 $note] \n]
variant::write $target $deck
puts stderr "$variant::name: renamed $count instance(s) to $cell"
