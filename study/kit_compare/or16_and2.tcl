source [file join [file dirname [info script]] kit.tcl]
and2_composition or16_and2 or16_and2 kit_or16_and2
