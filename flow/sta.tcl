read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design giro_cal
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINT CHECK

with_output_to_variable warnings {
    check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
        -unconstrained_endpoints -generated_clocks -loops
}
foreach line [split [string trim $warnings] "\n"] {
    puts "check_setup: $line"
}

# PATHS

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
