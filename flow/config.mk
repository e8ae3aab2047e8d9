# ------------------------------------------------------------------------------
# flow/config.mk    ORFS settings of the gain decoder
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME              = pga_decoder
export DESIGN_NICKNAME          = pga_decoder
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES            = $(abspath $(FLOW_DIR)../rtl/pga_decoder.sv)
export SDC_FILE                 = $(FLOW_DIR)pga_decoder.sdc
export SYNTH_HDL_FRONTEND       = slang

# Corners
export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN        = 0.05

# The tree settings of the kit (CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE) and the
# post-tree SDC reload are left unset, because the virtual clock has no sinks.

# Floorplan
# The core is far larger than the cells need. The power grid of the platform
# stops with PDN-0185 on a core 30 um wide, because its TopMetal straps need
# more room.
export DIE_AREA                 = 0 0 100 100
export CORE_AREA                = 17.5 17.5 82.5 82.5
export PLACE_DENSITY            = 0.6

# Routing
# FASTROUTE_TCL is left empty, because the flow applies the layer adjustment
# below only when no such script is given.
export MAKE_TRACKS              = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decaps
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL    = $(FLOW_DIR)corner_slack.tcl

# Threads
export NUM_CORES                = 2
