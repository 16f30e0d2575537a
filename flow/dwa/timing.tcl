# ------------------------------------------------------------------------------------------
# timing.tcl  the routed logic at one corner, extracted
# ------------------------------------------------------------------------------------------
# benches/dwa_flow.py runs it once a corner: DWA_LIBERTY, DWA_RESULTS, DWA_SDC, DWA_CHECKS.
read_liberty $::env(DWA_LIBERTY)
read_db $::env(DWA_RESULTS)/6_final.odb
read_sdc $::env(DWA_SDC)
set_propagated_clock [get_clocks {pd pq}]
read_spef $::env(DWA_RESULTS)/6_final.spef

# anything this lists leaves a path untimed
check_setup -unconstrained_endpoints -no_clock -loops -multiple_clock -generated_clocks \
    -no_output_delay > $::env(DWA_CHECKS)

# worst slacks, and the decision register's path to the selection alone
puts "dwa_timing setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "dwa_timing hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
set path [find_timing_paths -from [get_clocks pq] -to [get_ports {sel[*]}] -path_delay max]
puts "dwa_timing pq_to_sel [get_property $path slack]"
report_checks -from [get_clocks pq] -to [get_ports {sel[*]}] -path_delay max -fields {slew capacitance}
report_checks -path_delay max -fields {slew capacitance}
report_checks -path_delay min -fields {slew capacitance}

# antenna ratios of the routed nets
puts "dwa_timing antenna_nets [check_antennas]"
