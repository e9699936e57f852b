# ==============================================================================
# config.mk  OpenROAD flow settings of the control logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = ronta_control
export DESIGN_NICKNAME    = ronta_control
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ronta_control.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export NUM_CORES          = 1

# The flow starts from the netlist of rtl/synth.ys (make rtl) and does not
# synthesise again. Its own synthesis mapped the same flops into 280 cells
# against 200, and the extra cells leaked about 0.3 uA more in power-down.

export SYNTH_NETLIST_FILES = $(FLOW_DIR)/../build/rtl/ronta_control.v

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# Pins on the left and right edges sit beside the via stacks that join the
# followpin rails to the ring, and one such pin left a Metal3 spacing error that
# the router could not clear, so the pins go on the top and bottom edges.

export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# No port buffers, because each one leaks in power-down and the ports close
# timing without them.

export DONT_BUFFER_PORTS  = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on the clock tree too, so the leaf clusters
# stay at 8 sinks and the root gets buffers every 100 um. The tree is built of
# sg13g2_buf_1 and without dummy loads to keep its leakage low, which at 6 MHz
# still leaves positive hold slack. CTS_ARGS replaces the arguments that the
# flow derives from the other CTS variables, so it repeats them.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_BUF_LIST       = sg13g2_buf_1
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# Hold repair takes sg13g2_dlygate4sd2_1, which leaks less at 85 C than the
# sg13g2_dlygate4sd3_1 it picks otherwise. The platform adds its own list.

export DONT_USE_CELLS     = sg13g2_dlygate4sd3_1

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# The platform's tracks miss the cell grid, so the tracks are remade on the cell
# pitches and the global router gets a layer adjustment of 0.3. Decap cells are
# left out of the fill.

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
