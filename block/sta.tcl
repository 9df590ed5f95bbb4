foreach name {CORNER LIBERTY NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

source [file join [file dirname [file normalize [info script]]] clock_slew.tcl]

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design dikeep_readout

# a cell missing from the liberty file links as a black box and loses its paths without an error
set black_boxes {}
foreach cell [get_cells *] {
  set master [get_property $cell ref_name]
  if {[llength [get_lib_cells -quiet */$master]] == 0} {
    lappend black_boxes "[get_full_name $cell] ($master)"
  }
}
if {[llength $black_boxes] > 0} {
  puts stderr "sta.tcl: no liberty cell for [join $black_boxes {, }]"
  exit 1
}

read_spef $::env(SPEF)
read_sdc $::env(SDC)

# the routed netlist carries its clock tree
set_propagated_clock [all_clocks]

if {[info exists ::env(SDF)] && $::env(SDF) ne ""} {
  write_sdf -divider / -digits 4 -no_timestamp $::env(SDF)
}

if {![info exists ::env(REPORT)] || $::env(REPORT) eq ""} {
  exit 0
}
set report $::env(REPORT)

proc section {title} {
  set stream [open $::report a]
  puts $stream "\n== $title"
  close $stream
}

set stream [open $report w]
puts $stream "written by block/sta.tcl (OpenSTA [sta::version])"
puts $stream "corner: $::env(CORNER)"
foreach name {LIBERTY NETLIST SPEF SDC} {
  puts $stream "[string tolower $name]: $::env($name)"
}
close $stream

section "parasitics"
report_parasitic_annotation -report_unannotated >> $report

section "setup"
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
  -no_clock -multiple_clock -loops -generated_clocks >> $report

section "paths"
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 \
  -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report

# one line a timed endpoint, to show that the paths above leave none out
section "endpoints"
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 \
  -format end -digits 3 >> $report

# OpenSTA reports a latch path that borrows with a slack of zero, so every
# such path is listed again with its borrowing figures, to give its margin
# to the closing edge
section "borrowing"
report_checks -path_delay max -to [all_registers -level_sensitive -data_pins] \
  -group_path_count 100000 -endpoint_path_count 100 -slack_max 0 \
  -format full_clock_expanded -digits 3 >> $report

section "worst slack"
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

section "tns"
report_tns -max -digits 3 >> $report
report_tns -min -digits 3 >> $report

section "violators"
report_check_types -violators -verbose -format end -digits 3 >> $report

section "clock slew"
set limit [clock_slew_limit $::env(SDC)]
set stream [open $report a]
puts $stream [format "limit %.3f" $limit]
foreach line [clock_slews $limit] {
  puts $stream $line
}
close $stream

section "end"
