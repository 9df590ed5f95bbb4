# OpenSTA applies a -clock_path slew limit to ideal clocks only, and skips
# their pins as well, so the propagated tree is checked against it here

proc clock_slew_limit {sdc} {
  set handle [open $sdc]
  set text [read $handle]
  close $handle
  set number {[0-9]+(?:\.[0-9]+)?}
  set pattern "^\\s*set_max_transition\\s+-clock_path\\s+($number)\\s+\\\[get_clocks CLK\\\]\\s*$"
  set found [regexp -all -inline -line $pattern $text]
  if {[llength $found] != 2} {
    error "$sdc must set exactly one set_max_transition -clock_path on CLK"
  }
  return [lindex $found 1]
}

# the tree runs from port CLK through buffers and inverters to the cell pins
# where it ends, and a domino CLK pin ends it
proc clock_tree_pins {} {
  set net [get_nets -quiet CLK]
  if {[llength $net] == 0} {
    error "no net CLK"
  }
  set pins [list [get_ports CLK]]
  set nets [list $net]
  while {[llength $nets] > 0} {
    set next {}
    foreach net $nets {
      foreach pin [get_pins -of_objects $net] {
        lappend pins $pin
        if {[get_property $pin direction] ne "input"} {
          continue
        }
        set cell [get_property [get_cells -of_objects $pin] liberty_cell]
        if {[get_property $cell is_buffer] || [get_property $cell is_inverter]} {
          set output [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"]
          lappend next [get_nets -of_objects $output]
        }
      }
    }
    set nets $next
  }
  return $pins
}

# one line a pin: name, slew, slack and verdict, in ns
proc clock_slews {limit} {
  set lines {}
  foreach pin [clock_tree_pins] {
    set slew [expr {max([get_property $pin slew_max_rise], [get_property $pin slew_max_fall])}]
    set slack [expr {$limit - $slew}]
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    lappend lines [format "%-40s %8.3f %8.3f (%s)" [get_full_name $pin] $slew $slack $verdict]
  }
  return $lines
}
