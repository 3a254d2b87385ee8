# wake_seq through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty at both corners
# We time with the kit's views, which are newer than the platform's copies,
# so that the flow repairs against the same tables as the bench.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(DESIGN_DIR)/pdn.tcl

# Clock tree on the gated clock alone
# The stock tree also buffers CLK ahead of the gate and pads the latch's branch with
# delay buffers to match. Those toggle in sleep: 5.8 uA at ff, 1.32 V, 85 C against
# 0.7 uA without them. CTS_ARGS replaces the flow's own arguments, so the cluster size
# (8 at most, for Liberty's fanout limit) and the buffer distance go in here too.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                           -distance_between_buffers 100 -clk_nets gclk
export HOLD_SLACK_MARGIN = 0.1

# Routing grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
