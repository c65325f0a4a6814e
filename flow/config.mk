# ==========================================================================
# config.mk  OpenROAD flow settings of eld_ctrl
# ==========================================================================

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = eld_ctrl
export PLATFORM    = ihp-sg13g2

# The netlist that the transistor benches simulate, with tie cells added
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export VERILOG_FILES       = $(FLOW_NETLIST)
export SDC_FILE            = $(FLOW_DIR)constraints.sdc
export FLOW_SDC            = $(SDC_FILE)

# ---- corners -------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

export HOLD_SLACK_MARGIN = 0.05

# ---- netlist kept ---------------------------------------------------------
# Every cell and net is kept and the ports get no buffers, so that routing
# changes the window paths by wire alone.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)dont_touch.tcl
export DONT_BUFFER_PORTS = 1

# ---- floorplan -----------------------------------------------------------
# A small block inside sdm: no core ring, which would need a core of 100 um.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
export PDN_TCL           = $(FLOW_DIR)pdn.tcl
export MAKE_TRACKS       = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)fastroute.tcl
# Decap cells break rule M1.b, so fill cells alone.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

# ---- clock tree ----------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. The tree is built on clk
# alone: clk0 and its window flip-flop are kept as drawn.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -clk_nets clk

# The constraints take clk0's latency at its port, which the tree changes.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
