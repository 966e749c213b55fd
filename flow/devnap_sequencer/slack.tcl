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
# its arrival with the SDC's derate over its arrival with none, both counted
# from the launching clock edge. That edge is the falling one for the release
# flip-flop, and this OpenSTA gives no path its launch time, so a third timing
# with a known derate of one half separates the edge from the delays.
proc arrival {from to min_max} {
  set path_end [lindex [find_timing_paths -from $from -to $to -path_delay $min_max] 0]
  return [$path_end data_arrival_time]
}

foreach min_max {max min} {
  set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] \
    -path_delay $min_max -group_path_count 1] 0]
  set start($min_max) [get_property $path_end startpoint]
  set end($min_max) [get_property $path_end endpoint]
  set derated($min_max) [$path_end data_arrival_time]
}

unset_timing_derate
foreach min_max {max min} {
  set plain($min_max) [arrival $start($min_max) $end($min_max) $min_max]
}

set_timing_derate -late -cell_delay 1.5
set_timing_derate -late -net_delay 1.5
set_timing_derate -early -cell_delay 0.5
set_timing_derate -early -net_delay 0.5
foreach min_max {max min} {
  set probe [arrival $start($min_max) $end($min_max) $min_max]
  set delays [expr {abs($probe - $plain($min_max)) / 0.5}]
  set edge [expr {$plain($min_max) - $delays}]
  puts "register arrival $min_max [expr {$derated($min_max) - $edge}] [expr {$plain($min_max) - $edge}]"
}
