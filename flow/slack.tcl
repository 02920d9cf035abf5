# One corner of the routed controller
read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Constraints as read
check_setup -verbose > $::env(CORNER_CHECK)
report_checks -path_delay min_max -format full_clock -digits 4 > $::env(CORNER_PATHS)

# Worst path to every endpoint
foreach delay {max min} {
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
    puts "slack [lindex [$path_end check_role] end] [get_property $path_end slack]"
  }
}

check_antennas
