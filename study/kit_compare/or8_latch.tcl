source [file join [file dirname [info script]] kit.tcl]
open_design {or8 or8_latch} kit_or8_latch
create_clock -name clk -period 10 [get_ports CLK]
set_propagated_clock [get_clocks clk]
set_output_delay 0 -clock clk [get_ports OUT]

# the OR inputs are unclocked here, so every path to OUT starts at the latch gate
set clock [edge_delays]

# launched with the CLK rise, the OR result reaches D while the latch is open
set_input_delay 0 -clock clk [get_ports A*]
set data [edge_delays -through [get_pins latch/D]]

# Q follows D on the first and third CLK rise. Every other CLK edge costs the
# gate pin's own power, and so do both D edges, which come while the latch holds.
set energy [cycle_energy [concat $or_path_events {
  {latch D {} {(!GATE * !Q)} rise rise 1}
  {latch D {} {(!GATE * Q)} fall fall 1}
  {latch Q GATE {} rise rise 1}
  {latch Q GATE {} rise fall 1}
  {latch GATE {} {} rise rise 1}
  {latch GATE {} {} fall fall 2}
  {latch GATE {} {(!D * !Q)} rise rise 1}
  {latch GATE {} {(!D * !Q)} fall fall 2}
}] 4]
report_result or8_latch $clock $data $energy
