read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_sdc $::env(SDC_FILE)
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every select must be timed, or the worst slack below would leave it out
foreach port [get_ports sel_*] {
  foreach corner {slow fast} {
    foreach {path_delay check} {max setup min hold} {
      if {[llength [find_timing_paths -to $port -corner $corner -path_delay $path_delay]] == 0} {
        error "[get_full_name $port] has no $check path at the $corner corner"
      }
    }
  }
}

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -digits 3
  puts "corner $corner setup [worst_slack -corner $corner -max] hold [worst_slack -corner $corner -min]"
}

puts "antenna violations [check_antennas]"
