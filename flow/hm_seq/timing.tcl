foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIBERTY TIMING_REPORT} {
  if { ![info exists ::env($name)] } {
    puts "Error: $name is not set"
    exit 1
  }
}

# one corner's Liberty alone
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

sta::redirect_file_begin $::env(TIMING_REPORT)
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
