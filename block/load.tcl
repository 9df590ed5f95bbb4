set block_dir [file dirname [file normalize [info script]]]
set design dikeep_readout

proc fail {message} {
  utl::error FLW 1 $message
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

source $block_dir/platform/config.tcl

set results_dir [file normalize [setting RESULTS_DIR]]
set sdc_file $block_dir/$design.sdc
set_thread_count [setting THREADS]

proc read_libraries {} {
  foreach liberty $::liberty_files {
    read_liberty $liberty
  }
}

proc read_views {} {
  read_lef $::tech_lef
  read_lef $::site_lef
  foreach lef $::cell_lefs {
    read_lef $lef
  }
  read_libraries
}

proc load_stage {odb} {
  read_libraries
  read_db $::results_dir/$odb
  read_sdc $::sdc_file
  source $::rc_script
}

# the clock limits below are handed to CTS in seconds and farads
proc liberty_text {liberty} {
  set handle [open $liberty]
  set text [read $handle]
  close $handle
  if {![regexp {time_unit\s*:\s*"1ns"} $text] || ![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
    fail "$liberty does not give time in ns and capacitance in pF"
  }
  return $text
}

proc liberty_max_capacitance {text cell} {
  set start [string first "cell($cell)" $text]
  if {$start < 0} {
    fail "no cell $cell in the CTS Liberty file"
  }
  set end [string first "\n  cell(" $text [expr {$start + 1}]]
  if {$end < 0} {
    set end [string length $text]
  }
  if {![regexp {max_capacitance\s*:\s*([0-9.eE+-]+)\s*;} [string range $text $start $end] -> limit]} {
    fail "$cell has no max_capacitance in the CTS Liberty file"
  }
  return $limit
}

proc um {dbu} {
  return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

proc master {name} {
  set found [[ord::get_db] findMaster $name]
  if {$found eq "NULL"} {
    fail "cell $name is not in the LEF read"
  }
  return $found
}

proc site_master {name} {
  foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite $name]
    if {$found ne "NULL"} {
      return $found
    }
  }
  fail "site $name is not in the LEF read"
}

proc instance_count {} {
  set counts [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict incr counts [[$inst getMaster] getName]
  }
  return $counts
}

# every input pin of an instance must be on a net with a driver
proc check_inputs {} {
  set open_inputs {}
  foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] ne "SIGNAL" || [$iterm getIoType] ne "INPUT"} {
        continue
      }
      set pin "[$inst getName]/[[$iterm getMTerm] getName]"
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        lappend open_inputs $pin
        continue
      }
      set driven [expr {[llength [$net getBTerms]] > 0}]
      foreach other [$net getITerms] {
        if {[$other getIoType] eq "OUTPUT"} {
          set driven 1
        }
      }
      if {!$driven} {
        lappend open_inputs "$pin (net [$net getName] has no driver)"
      }
    }
  }
  if {[llength $open_inputs] > 0} {
    fail "unconnected inputs: [join $open_inputs {, }]"
  }
}
