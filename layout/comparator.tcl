# StrongARM comparator with its SR latch

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::comparator comparator build
}
