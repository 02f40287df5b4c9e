# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the SAR logic
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME     = nitsar_sar
export DESIGN_NICKNAME = nitsar_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(ROOT_DIR)/rtl/nitsar_sar.sv $(ROOT_DIR)/rtl/nitsar_sar_core.sv
export SDC_FILE        = $(FLOW_DIR)/nitsar_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is gone by the clock tree step, which sources this copy.
export NITSAR_SDC      = $(FLOW_DIR)/nitsar_sar.sdc

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Decap cells would add leakage to a power-bound block.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ==============================================================================
# Clock tree and timing repair
# ==============================================================================

# The kit's fanout limit of 8 holds on the clock tree as well. Small buffers
# and no dummy loads save a fifth of the tree's power at 120 MHz, and CTS_ARGS
# replaces the stock arguments, so it carries the settings above it.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_BUF_LIST      = sg13g2_buf_2
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets \
                           -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                           -distance_between_buffers $(CTS_BUF_DISTANCE) \
                           -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# Port delays count from the built tree, so the SDC is read again and timing
# is repaired in POST_CTS_TCL instead of the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)/post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# Repair margins kept from the first logic, whose CMP path to the
# falling-edge registers closed only with 0.2 ns asked of the repair.
export SETUP_SLACK_MARGIN = 0.20
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

export NUM_CORES          ?= 2
