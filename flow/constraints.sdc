# ==========================================================================
# constraints.sdc  Timing constraints of eld_ctrl
# ==========================================================================

# ---- corner figures ------------------------------------------------------
# FLOW_CORNER names the one Liberty corner of a report session. The flow
# loads slow and fast together and takes the slow figures.
set corner slow
if {[info exists ::env(FLOW_CORNER)]} {
  set corner $::env(FLOW_CORNER)
}

set period 15.625

# Comparator resolution of 10 mV, from the comparator bench (schematic).
# Settings below 0.1 Ts are not used, so clkd comes no earlier than the
# line delay of the setting nearest 0.1 Ts: dsel 0 at slow (dline bench)
# and dsel 3 at fast (dline bench's dsel 0 plus the 0.805 ns of sections
# 0 and 1 in the delay probe of the comp bench, schematic).
array set resolve_ns  {slow 0.502  fast 0.188}
array set line_min_ns {slow 0.724  fast 1.065}

# The longest loop delay of the settings in use is 0.55 Ts. clkd and the
# DAC2 gates switch before the DAC2 output, so it bounds both.
set delay_max_ns [expr {0.55 * $period}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- neighbours ----------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.020 [get_ports {clk0 rst_sync_n}]
set_load 0.012 [get_ports {up dn}]
set_load 0.014 [get_ports md]
set_load 0.018 [get_ports rst3]
set_load 0.006 [get_ports dout]
set_load 0.004 [get_ports doutb]

# ---- clk and clk0 --------------------------------------------------------
create_clock -name clk -period [expr {$period / 2}] [get_ports clk]

# clk0 is created on its buffer. A clock on the divider register's own
# output stops the tree builder.
create_generated_clock -name clk0 -source [get_ports clk] -divide_by 2 \
  [get_pins clk0_driver/X]

# ---- rst2_n --------------------------------------------------------------
# rst2_n = clk | clk0 rises with clk at the start of the period and falls
# with clk at 0.75 Ts. clk0 moves only while clk is high, so every clock is
# stopped at the gate's clk0 input and rst2_n takes its latency through clk
# alone. The timer would otherwise follow clk through the divider.
set rst2_driver [get_pins -of_objects [get_nets rst2_n] -filter "direction==output"]
create_generated_clock -name rst2_n -source [get_ports clk] -edges {1 4 5} $rst2_driver

foreach pin [get_pins -of_objects [get_cells -of_objects $rst2_driver] -filter "direction==input"] {
  if {[get_full_name [get_nets -of_objects $pin]] eq "clk0"} {
    set_sense -type clock -stop_propagation $pin
  }
}

set_propagated_clock [get_clocks {clk clk0 rst2_n}]

# ---- clkd and the stop clocks --------------------------------------------
# clkd, stop_rise and stop_fall follow the clk0 edge at the comparator,
# which is the clk0 port, by the delay line and the DAC2 stop path. Their
# source latencies count from clk0's own latency at the port, so that they
# meet rst2_n and clk0 on the timer's time axis. The -min adds the
# shortest setting of the line alone, which leaves out the retiming
# flip-flop and the DAC2 gate buffer of the stop path, and the -max adds
# the longest loop delay.
proc clk0_port_latency {min_max} {
  set path [lindex [find_timing_paths -rise_to [get_ports clk0] -unconstrained \
                      -path_delay $min_max] 0]
  if {$path eq ""} {
    error "no clk0 path to its port"
  }
  return [get_property [lindex [get_property $path points] end] arrival]
}
set clk0_early [clk0_port_latency min]
set clk0_late  [clk0_port_latency max]

set external_early [expr {$clk0_early + $line_min_ns($corner)}]
set external_late  [expr {$clk0_late + $delay_max_ns}]

create_clock -name clkd      -period $period [get_ports clkd]
create_clock -name stop_rise -period $period [get_ports stop_rise]
create_clock -name stop_fall -period $period [get_ports stop_fall]
foreach name {clkd stop_rise stop_fall} {
  set_clock_latency -source -min $external_early [get_clocks $name]
  set_clock_latency -source -max $external_late  [get_clocks $name]
}
set_propagated_clock [get_clocks {clkd stop_rise stop_fall}]

# ---- comparator into the retiming flip-flop ------------------------------
# clk0_comparator is clk0 at the comparator, a virtual clock with the
# early latency of the clk0 port that clkd counts from too. Both hang on
# the same clk0 node, which the timer would otherwise derate on one side.
create_clock -name clk0_comparator -period $period
set_clock_latency -source $clk0_early [get_clocks clk0_comparator]
set_input_delay -clock clk0_comparator -max $resolve_ns($corner) [get_ports cmp]
set_input_delay -clock clk0_comparator -min 0 [get_ports cmp]

# clkd of the same period captures the decision, not the next one.
set_multicycle_path -setup 0 -from [get_ports cmp] -to [get_pins retime/D]

# ---- RST2 releases -------------------------------------------------------
# RST2 is released on the clk edge that also makes the next clk0 and stop
# edges. Recovery is checked against those edges of the same clk edge.
# Removal then falls on the edge before, one period earlier, which no
# release can meet.
set_multicycle_path -setup 0 -from [get_clocks rst2_n] \
  -to [get_pins {window_ff/RESET_B rise_ff/RESET_B fall_ff/RESET_B}]

# ---- reset synchroniser --------------------------------------------------
set sync [get_cells -of_objects [get_pins -of_objects [get_nets rst_n]]]

# clk0 stays low for one clk period after the synchroniser releases, and
# clkd and the stop edges follow clk0. No edge of those clocks can meet the
# release, so removal is checked one period earlier.
set_multicycle_path -hold -end 1 -from $sync -to [get_clocks {clk0 clkd stop_rise stop_fall}]

# rst_n comes from the power manager, asynchronous to clk, and only the
# synchroniser's first stage takes it. A zero delay against clk gives its
# release a path, which the false path then cuts.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to $sync
