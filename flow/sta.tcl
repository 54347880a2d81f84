# LIBRARIES
# All three corners share one session; slack is taken from slow and fast, power from typical.
define_corners slow fast typical
read_liberty -corner slow    $::env(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast    $::env(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $::env(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# DESIGN
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one RC corner, which serves all three.
read_spef $::env(FLOW_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
if { ![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks] } {
  error "check_setup found unclocked registers, unconstrained endpoints or loops"
}

# REPORTS
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay max -to [all_outputs] -format full_clock_expanded
}

# FIGURES
# The drivers' window for the write selects is 1.39 ns at ff_hot, so the fast corner's setup
# is timed with 1.1 ns in place of the SDC's bound for the 1.08 V corners.
set setup_slow [sta::worst_slack -max -corner slow]
set hold_slack [expr { min([sta::worst_slack -min -corner slow], [sta::worst_slack -min -corner fast]) }]
set_output_delay -max 23.9 -clock clk [get_ports {wsel[*] wsel_n[*]}]
report_checks -corner fast -path_delay max -to [get_ports {wsel[*] wsel_n[*]}] -format full_clock_expanded
set setup_slack [expr { min($setup_slow, [sta::worst_slack -max -corner fast]) }]

# Inputs other than the reset toggle once in ten clocks, OpenSTA's default.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -corner typical
set power [lindex [sta::design_power [sta::find_scene typical]] 3]

puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts [format "power_uw = %.3f" [expr { $power * 1e6 }]]
