set platform_dir [file dirname [file normalize [info script]]]
set kit_dir [setting FLOW_HOME]/platforms/ihp-sg13g2
set build_dir [file normalize [setting BUILD_DIR]]

set tech_lef $kit_dir/lef/sg13g2_tech.lef
set rc_script $kit_dir/setRC.tcl
set rcx_rules $kit_dir/rcx_patterns.rules

set site dikeep_hv_site
set tap_cell dikeep_tap_1
set fill_cells {dikeep_fill_8 dikeep_fill_4 dikeep_fill_2 dikeep_fill_1}
set clock_buffers {dikeep_buf_1 dikeep_buf_2 dikeep_buf_4}
set clock_root_buffer dikeep_buf_4
set row_cells {
  dikeep_or8_gpk_1 dikeep_or8_fvcdk_1 dikeep_or8_fvcdkss_1
  dikeep_or16_gpk_1 dikeep_or16_fvcdk_1 dikeep_or16_fvcdkss_1
  dikeep_inv_1 dikeep_inv_2 dikeep_inv_4
  dikeep_buf_1 dikeep_buf_2 dikeep_buf_4
  dikeep_tiehi_1 dikeep_tielo_1
  dikeep_tap_1
  dikeep_fill_1 dikeep_fill_2 dikeep_fill_4 dikeep_fill_8
}
set held_cells {dikeep_or8_fvcdkss_1 dikeep_or16_fvcdkss_1}
set held_pin OUT

set site_lef $build_dir/lef/$site.lef
set cell_lefs {}
foreach cell $row_cells {
  lappend cell_lefs $build_dir/lef/$cell.lef
}

set liberty_files [setting LIBERTY]
set cts_liberty_files [setting CTS_LIBERTY]

set signal_layers Metal2-Metal5
set pin_layer_horizontal Metal3
set pin_layer_vertical Metal2
