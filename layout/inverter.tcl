# Inverter of the bit drivers and the switch controls

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::inverter ceral_inverter 1.0 0.15 1 1.0 0.25 2 0.5 build
}
