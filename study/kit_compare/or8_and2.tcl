source [file join [file dirname [info script]] kit.tcl]
and2_composition or8_and2 {or8 or8_and2} kit_or8_and2
