# NMOS 1:4 current mirror in a p-tap ring

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::mirror ceral_mirror_n nfet 2.0 1.0 1:4 2 0.5 build
}
