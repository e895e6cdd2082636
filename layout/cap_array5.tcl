# Five-bit common-centroid array

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    ceral::cap_array ceral_cap_array5 {1 1 2 4 8 16} 10.8 1 build
}
