# VCM buffer, two-stage Miller op-amp

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::vbuf vbuf build
}
