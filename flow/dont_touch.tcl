# ==========================================================================
# dont_touch.tcl  Netlist kept as the transistor benches simulate it
# ==========================================================================

# The window and clk0 cells are instantiated by hand. The flow repairs
# timing with slow and fast loaded together, which mixes the corners of
# the generated clocks, and would add hold buffers to the MD clear and
# resize the RST2 gate. Every cell and net is therefore kept, except the
# clk net and its loads, which the tree builder reconnects, and the ties.
proc full_names {objects} {
  return [lmap object $objects {get_full_name $object}]
}

set ties [get_cells -filter "ref_name =~ sg13g2_tie*"]
set free_cells [full_names [get_cells -of_objects [get_pins -of_objects [get_nets clk]]]]
lappend free_cells {*}[full_names $ties]
set free_nets [list clk {*}[full_names [get_nets -of_objects [get_pins -of_objects $ties]]]]

foreach cell [get_cells *] {
  if {[get_full_name $cell] ni $free_cells} {
    set_dont_touch $cell
  }
}
foreach net [get_nets *] {
  if {[get_full_name $net] ni $free_nets} {
    set_dont_touch $net
  }
}

