# Comparator input stage, for the noise bench

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::comparator_stage comparator_stage build
}
