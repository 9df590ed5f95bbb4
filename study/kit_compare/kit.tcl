set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
}
set liberty_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# comparison point of the domino cells, in the Liberty's ns and pF
set input_slew 0.1
set output_load 0.02

proc open_design {netlists top} {
  puts "liberty $::liberty_file"
  puts "conditions input transition $::input_slew ns, OUT load $::output_load pF"
  read_liberty $::liberty_file
  foreach netlist $netlists {
    read_verilog [file join $::here $netlist.v]
  }
  link_design $top
  set_input_transition $::input_slew [all_inputs]
  set_load $::output_load [get_ports OUT]
}

# arrival at the end of the worst path, in ps
proc path_delay {args} {
  report_checks {*}$args -fields {slew cap input_pins} -digits 4

  # report_checks frees the path ends of an earlier search, so this one comes after it
  set ends [find_timing_paths {*}$args]
  if {[llength $ends] == 0} {
    error "no path for $args"
  }
  set end [lindex [get_property [lindex $ends 0] points] end]
  return [expr {[get_property $end arrival] * 1e3}]
}

proc edge_delays {args} {
  return [list [path_delay {*}$args -rise_to [get_ports OUT]] [path_delay {*}$args -fall_to [get_ports OUT]]]
}

# values are read as pJ, with slews in ns and loads in pF as OpenSTA reports them here
proc liberty_text {} {
  set channel [open $::liberty_file]
  set text [read $channel]
  close $channel
  foreach unit {{time_unit : "1ns";} {capacitive_load_unit (1,pf);} {voltage_unit : "1V";}} {
    if {[string first $unit $text] < 0} {
      error "$::liberty_file lacks $unit"
    }
  }
  return $text
}

# body of the brace group that opens at or after start
proc group_body {text start} {
  set open [string first "\{" $text $start]
  set depth 0
  set position $open
  while {[regexp -start $position -indices {[{}]} $text brace]} {
    set position [lindex $brace 0]
    if {[string index $text $position] eq "\{"} {
      incr depth
    } else {
      incr depth -1
    }
    incr position
    if {$depth == 0} {
      return [string range $text [expr {$open + 1}] [expr {$position - 2}]]
    }
  }
  error "unbalanced group at $start"
}

proc named_group {text kind name} {
  if {![regexp -indices "\\m$kind \\($name\\) \\\{" $text header]} {
    error "no $kind ($name) in $::liberty_file"
  }
  return [group_body $text [lindex $header 0]]
}

# the internal_power group of a pin with this related pin and when condition, empty meaning absent
proc power_group {text cell pin related when} {
  set body [named_group [named_group $text cell $cell] pin $pin]
  set found {}
  set start 0
  while {[regexp -start $start -indices {\minternal_power \(\) \{} $body header]} {
    set group [group_body $body [lindex $header 0]]
    set start [lindex $header 1]
    set group_related [expr {[regexp {related_pin : "([^"]*)";} $group -> name] ? $name : ""}]
    set group_when [expr {[regexp {when : "([^"]*)";} $group -> condition] ? $condition : ""}]
    if {$group_related eq $related && $group_when eq $when} {
      lappend found $group
    }
  }
  if {[llength $found] != 1} {
    error "$cell/$pin has [llength $found] internal_power groups for related pin '$related', when '$when'"
  }
  return [lindex $found 0]
}

proc axis_step {axis value} {
  set last [expr {[llength $axis] - 2}]
  set index 0
  while {$index < $last && [lindex $axis $index+1] < $value} {
    incr index
  }
  set low [lindex $axis $index]
  set high [lindex $axis $index+1]
  return [list $index [expr {($value - $low) / ($high - $low)}]]
}

# bilinear in slew and load, linear beyond the last index as OpenSTA does
proc table_value {text group edge slew load} {
  if {![regexp -indices "\\m${edge}_power \\((\\w+)\\) \\\{" $group header template]} {
    error "no ${edge}_power table"
  }
  set table [group_body $group [lindex $header 0]]
  set template [named_group $text power_lut_template [string range $group {*}$template]]
  if {![regexp {variable_1 : input_transition_time;} $template]} {
    error "power table whose first index is not input_transition_time"
  }
  if {![regexp {index_1 \("([^"]*)"\)} $table -> slews] || ![regexp {values \(([^)]*)\)} $table -> values]} {
    error "${edge}_power table without its own index_1 or values"
  }
  set slews [string map {, " "} $slews]
  set values [string map {\" " " , " " \\ " "} $values]
  set loads {}
  if {[regexp {index_2 \("([^"]*)"\)} $table -> loads]} {
    if {![regexp {variable_2 : total_output_net_capacitance;} $template]} {
      error "power table whose second index is not total_output_net_capacitance"
    }
    set loads [string map {, " "} $loads]
  }
  set columns [expr {max(1, [llength $loads])}]
  if {[llength $values] != [llength $slews] * $columns} {
    error "${edge}_power table with [llength $values] values for [llength $slews] x $columns"
  }

  lassign [axis_step $slews $slew] row slew_fraction
  lassign {0 0.0} column load_fraction
  if {$columns > 1} {
    lassign [axis_step $loads $load] column load_fraction
  }
  set along_load {}
  foreach index [list $row [expr {$row + 1}]] {
    set base [expr {$index * $columns + $column}]
    set low [lindex $values $base]
    set high [lindex $values [expr {$base + ($columns > 1)}]]
    lappend along_load [expr {$low + $load_fraction * ($high - $low)}]
  }
  lassign $along_load first second
  return [expr {$first + $slew_fraction * ($second - $first)}]
}

# An event is {instance pin related when input_edge output_edge count}. With no
# related pin it is the input pin's own power, taken at its slew with no load.
proc cycle_energy {events cycles} {
  set text [liberty_text]
  set scene [sta::cmd_scene]
  set total 0.0
  foreach event $events {
    lassign $event instance pin related when input_edge output_edge count
    set cell [get_property [get_cells $instance] ref_name]
    set group [power_group $text $cell $pin $related $when]
    if {$related eq ""} {
      set slew [get_property [get_pins $instance/$pin] slew_max_$input_edge]
      set load 0.0
    } else {
      set slew [get_property [get_pins $instance/$related] slew_max_$input_edge]
      set net [get_nets -of_objects [get_pins $instance/$pin]]
      set load [expr {[$net capacitance $scene max] * 1e12}]
    }
    set energy [table_value $text $group $output_edge $slew $load]
    puts [format "energy %-12s %-4s %-4s %-14s %s %s  slew %.4f ns  load %.5f pF  %.3f fJ x %d" \
      $instance $pin [expr {$related eq "" ? "-" : $related}] [expr {$when eq "" ? "-" : $when}] \
      $input_edge $output_edge $slew $load [expr {$energy * 1e3}] $count]
    set total [expr {$total + $count * $energy}]
  }
  return [expr {$total * 1e3 / $cycles}]
}

proc report_result {name clock data energy} {
  puts [format "result %s %.1f %.1f %.1f %.1f %.2f" $name {*}$clock {*}$data $energy]
}

# A0 follows 1100 over four cycles and moves while CLK is low, the other inputs stay low
set or_path_events {
  {tree/or_0 X A {} rise rise 1}
  {tree/or_0 X A {} fall fall 1}
  {tree/or_all X A {} rise rise 1}
  {tree/or_all X A {} fall fall 1}
}

# no clock is defined, so CLK is timed as a data input through the AND2
proc and2_composition {name netlists top} {
  open_design $netlists $top
  set clock [edge_delays -unconstrained -from [get_ports CLK]]
  set data [edge_delays -unconstrained -from [get_ports A*]]

  # OUT pulses in the two cycles with A0 high, and the AND2 has no input pin power
  # for the CLK edges that leave OUT low
  set energy [cycle_energy [concat $::or_path_events {
    {gate X A {} rise rise 2}
    {gate X A {} fall fall 2}
  }] 4]
  report_result $name $clock $data $energy
}
