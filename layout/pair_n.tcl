# NMOS differential pair in a p-tap ring

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::diff_pair ceral_pair_n nfet 2.0 0.5 4 2 ABBA 0.5 build
}
