# VCM buffer, folded-cascode two-stage op-amp

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::vbuf_fc vbuf_fc build
}
