# Converter core

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::cdc_core cdc_core build
}
