# Low-threshold transmission gate for the reset and s2 switches

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::tgate ceral_tgate_lvt lvt 1.0 0.5 4 0.5 4 0.5 build
}
