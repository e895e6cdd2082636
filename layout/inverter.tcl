# Inverters of the bit drivers and the switch controls

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::inverter ceral_inverter 1.0 0.15 1 1.0 0.25 2 0.5 build

    # Size each upper driver with its group
    # A driver of g units has g um of nfet and 2g um of pfet in two and four
    # fingers, so every upper bit settles with one time constant.
    foreach units {2 4 8 16} {
        set width [expr {$units / 2.0}]
        ceral::inverter ceral_driver$units $width 0.15 2 $width 0.25 4 0.5 build
    }
}
