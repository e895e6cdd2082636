# Standard-threshold transmission gate

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::tgate ceral_tgate standard 1.0 0.5 4 0.5 4 0.5 build
}
