# N-well guard ring

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::nwell_ring ceral_nwell_ring 5.0 5.0 0.5 build
}
