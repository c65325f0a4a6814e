# ==========================================================================
# pdn.tcl  Supply rails and straps of eld_ctrl
# ==========================================================================

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails on Metal1, upright straps on Metal4 that carry the block's pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.84} -pitch {15.12} -offset {3.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
