# Unit MIM capacitor of the converter

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::mim_unit ceral_mim_unit 10.8 build
}
