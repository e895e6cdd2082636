# P-tap guard ring

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::ptap_ring ceral_ptap_ring 5.0 5.0 0.5 build
}
