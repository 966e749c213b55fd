# One Liberty corner alone on the routed database, as sign-off judges it
foreach library $::env(SEQUENCER_LIBERTY) {
  read_liberty $library
}
read_db $::env(SEQUENCER_ODB)
read_spef $::env(SEQUENCER_SPEF)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# CONSTRAINTS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# DERATE
# The derate in force is measured on the worst register path of each kind, as
# its arrival with the SDC's derate over its arrival with none.
foreach min_max {max min} {
  set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] \
    -path_delay $min_max -group_path_count 1] 0]
  set start($min_max) [get_property $path_end startpoint]
  set end($min_max) [get_property $path_end endpoint]
  set derated($min_max) [$path_end data_arrival_time]
}
unset_timing_derate
foreach min_max {max min} {
  set path_end [lindex [find_timing_paths -from $start($min_max) -to $end($min_max) \
    -path_delay $min_max] 0]
  puts "register arrival $min_max $derated($min_max) [$path_end data_arrival_time]"
}
