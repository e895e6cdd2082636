# Split capacitor array of the converter

source [file join [file dirname [info script]] ceral ceral.tcl]

# Size the groups in units, MSB first, for the layout and the netlist alike
set upper {16 8 4 2 1}
set lower {16 8 4 2 1}
set scaling 1

ceral::main {
    ceral::split_array cdac $upper $lower $scaling 10.8 4 build
}
