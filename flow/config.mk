# ============================================================================
# config.mk -- OpenROAD flow settings for seacross_logic
# ============================================================================
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR     := $(PROJECT_ROOT)/flow

export DESIGN_NAME  = seacross_logic
export PLATFORM     = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seacross_gray_code.sv \
                            $(PROJECT_ROOT)/rtl/seacross_logic.sv \
                            $(PROJECT_ROOT)/rtl/seacross_gray.sv \
                            $(PROJECT_ROOT)/rtl/seacross_sync.sv
export VERILOG_DEFINES    = -D SYNTHESIS
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ABC aims at the strobe period, the tightest clock.
export ABC_CLOCK_PERIOD_IN_PS = 40000

# The flow unsets SDC_FILE before the CTS hooks run, so the hook reads the
# constraints again under this name.
export SEACROSS_SDC       = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Slack is judged at slow and fast. The typical corner is added so that the
# final report states power at typical, and it lies between the other two.
export CORNERS            = slow fast typ

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on clock nets too. Only the root of the
# tree toggles when the logic is idle, so the tree is built of the smallest
# buffer, and the flops on the free-running clock get no delay buffers to
# match the clock gates' insertion delay: with sg13g2_buf_4 and that
# balancing, ten buffers toggled on every clock and the routed logic drew
# 7.6 uW idle at tt. Hold repair takes the skew that this leaves.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_1
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                                -buf_list $(CTS_BUF_LIST) -no_insertion_delay
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
