# ==========================================================================
# report.tcl  Timing of eld_ctrl at one corner, for the flow bench
# ==========================================================================

# ---- design --------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
if {$::env(FLOW_SPEF) ne ""} {
  read_spef $::env(FLOW_SPEF)
}
source $::env(FLOW_SDC)

puts "corner $::env(FLOW_CORNER)"
puts "clk0 port latency $clk0_early $clk0_late"
check_setup -verbose

set options {-format full_clock_expanded -digits 4}

# ---- slack ---------------------------------------------------------------
puts "## setup"
report_checks -path_delay max -group_path_count 1 {*}$options

puts "## hold"
report_checks -path_delay min -group_path_count 1 {*}$options

puts "## recovery"
report_checks -path_delay max -to [get_pins {window_ff/RESET_B rise_ff/RESET_B fall_ff/RESET_B}] \
  -group_path_count 3 -endpoint_path_count 1 {*}$options

# ---- window edges --------------------------------------------------------
# Start at the clk0 port, where the comparator takes its clock, and at the
# stop ports. Each window output opens on C and closes on B.
puts "## window"
lappend options -fields {input_pin}
report_checks -unconstrained -path_delay max -rise_to [get_ports clk0] {*}$options
foreach {output gate stop_flop} {up up_gate rise_ff dn dn_gate fall_ff} {
  report_checks -unconstrained -path_delay max -through [get_pins window_ff/Q_N] \
    -through [get_pins $gate/C] -rise_to [get_ports $output] {*}$options
  report_checks -unconstrained -path_delay max -through [get_pins $stop_flop/Q] \
    -through [get_pins $gate/B] -fall_to [get_ports $output] {*}$options
}
puts "## end"
