# Bench variant helpers
#
# A variant generator reads one bench deck from its first argument and writes its copy to the
# second. It sets variant::name first, with which its messages begin.

namespace eval variant {
    variable name variant
}

proc fail {text} {
    puts stderr "$variant::name: error: $text"
    exit 1
}

# Read the source deck of a call with two paths
proc variant::read_source {arguments usage} {
    if {[llength $arguments] != 2} {
        fail "usage: $usage"
    }
    lassign $arguments source target
    if {[catch {open $source} channel]} {
        fail "cannot read $source"
    }
    set text [read $channel]
    close $channel
    return [list $source $target $text]
}

# Write the variant
proc variant::write {target deck} {
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $deck
    close $channel
    puts stderr "$variant::name: wrote $target"
}
