# Converter core abstract

# Read the pins of the symbol, in its order
# xschem writes the subcircuit's ports in this order, so the symbol is the one list of names and
# directions that the abstract follows.
proc symbol_pins {path} {
    set channel [open $path]
    set pins {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=(in|out|inout)\}} $line -> name direction]} {
            lappend pins $name $direction
        }
    }
    close $channel
    return $pins
}

# Give each port its direction and use, after checking its name against the symbol
# Supplies and the analog pins are marked for the router, which must not treat them as signals.
proc mark_ports {pins} {
    set uses {vdd power vref power vss ground vcm analog cxp analog cxn analog}
    set classes {in input out output inout bidirectional}
    if {[port last] != [dict size $pins]} {
        error "cdc_core has [port last] ports where xschem/cdc_core.sym has [dict size $pins]"
    }
    set index 0
    foreach {name direction} $pins {
        incr index
        if {[port $index name] ne $name} {
            error "port $index of cdc_core is [port $index name] where xschem/cdc_core.sym has $name"
        }
        port $index class [dict get $classes $direction]
        port $index use [expr {[dict exists $uses $name] ? [dict get $uses $name] : "signal"}]
    }
}

# Write the LEF view from the signed-off GDS
# The port numbers that the generator gave survive the GDS. With -hide every layer inside the
# cell is one obstruction and each pin is the part of its net's metal that reaches out of it.
if {[catch {
    set pins [symbol_pins xschem/cdc_core.sym]
    gds read build/gds/cdc_core.gds
    load cdc_core
    select top cell
    mark_ports $pins
    file mkdir build/lef/magic
    lef write build/lef/magic/cdc_core -hide
} message]} {
    puts stderr "cdc_core_lef: error: $message"
    exit 1
}
exit 0
