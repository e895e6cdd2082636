# Ceral layout primitives

package provide ceral 0.1

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mim.tcl]
source [file join [file dirname [info script]] mos.tcl]
source [file join [file dirname [info script]] rings.tcl]
source [file join [file dirname [info script]] comparator.tcl]
source [file join [file dirname [info script]] split.tcl]
source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] buffer.tcl]
source [file join [file dirname [info script]] folded.tcl]
source [file join [file dirname [info script]] logic.tcl]
