read_db $::env(RESULTS_DIR)/6_final.odb

if { ![info exists ::env(CORNER)] } {
  # ROUTING AND ANTENNA CHECKS
  drt::check_drc -output_file $::env(REPORT_DIR)/drc.rpt
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if { $category == "NULL" } {
    error "check_drc left no marker category"
  }
  puts "drc_markers = [$category getMarkerCount]"
  set antenna_nets [check_antennas -report_file $::env(REPORT_DIR)/antenna.rpt]
  puts "antenna_nets = $antenna_nets"
  exit
}

# ONE CORNER
set corner $::env(CORNER)
foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TIMING
check_setup -verbose > $::env(REPORT_DIR)/check_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} \
  > $::env(REPORT_DIR)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} \
  > $::env(REPORT_DIR)/hold_$corner.rpt
puts "setup_slack_${corner}_ns = [sta::worst_slack -max]"
puts "hold_slack_${corner}_ns = [sta::worst_slack -min]"
