source [file join [file dirname [file normalize [info script]]] load.tcl]
source $block_dir/clock_slew.tcl

# the tree is sized at ss, where the clock slew limit binds
set liberty_files $cts_liberty_files
load_stage 3_place.odb
estimate_parasitics -placement

# CTS takes no slew limit from the SDC, only its characterisation bounds, so
# the SDC limit and the weakest clock buffer's max_capacitance are given here
set slew_limit [clock_slew_limit $sdc_file]
set liberty [liberty_text [lindex $liberty_files 0]]
set cap_limit {}
foreach buffer $clock_buffers {
  lappend cap_limit [liberty_max_capacitance $liberty $buffer]
}
set cap_limit [tcl::mathfunc::min {*}$cap_limit]
puts [format "clock limits: slew %.3f ns, capacitance %.4f pF" $slew_limit $cap_limit]
configure_cts_characterization -max_slew [expr {$slew_limit * 1e-9}] -max_cap [expr {$cap_limit * 1e-12}]

# only the CLK net is a tree root, because sta carries the clock through the
# domino clk-to-out arcs and would otherwise also buffer the flag nets
clock_tree_synthesis -clk_nets CLK -buf_list $clock_buffers -root_buf $clock_root_buffer \
  -sink_clustering_enable -dont_use_dummy_load
set_propagated_clock [all_clocks]
report_cts

# the new buffers' supply pins join the grid's nets
global_connect

detailed_placement
check_placement -verbose

estimate_parasitics -placement
report_clock_skew
report_checks -path_delay min_max -format full_clock_expanded

# slew and load limits at ss
report_check_types -max_slew -max_capacitance -violators
set over [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
if {$over > 0} {
  fail "$over pins over their Liberty slew or capacitance limit after CTS at ss"
}
set over {}
foreach line [clock_slews $slew_limit] {
  puts "clock slew: $line"
  if {[string match "*(VIOLATED)" $line]} {
    lappend over [lindex $line 0]
  }
}
if {[llength $over] > 0} {
  fail "clock slew over [format %.3f $slew_limit] ns at ss after CTS on [join $over {, }]"
}

write_db $results_dir/4_cts.odb
