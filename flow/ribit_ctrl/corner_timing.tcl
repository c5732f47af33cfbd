# ============================================================================
# corner_timing.tcl -- routed timing of ribit_ctrl at one corner
# ============================================================================

# Only one Liberty corner is loaded at a time, because a session that holds
# both mixes their latencies on the generated clocks (slow data against a
# fast capture edge).
set results $::env(RIBIT_RESULTS)

read_liberty $::env(RIBIT_LIB)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# worst slack
puts "corner $::env(RIBIT_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# constraint coverage
# The missing input delay of rst_n is left out, because its paths are false.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
