export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

SAR_CTRL_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(SAR_CTRL_HOME)/../../rtl/sar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_CTRL_HOME)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads the SDC under this name
export SAR_CTRL_SDC = $(SDC_FILE)

# timing repair at both corners rather than at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid, so every layer up to Metal5 gets the site's pitches of
# 0.48 um across and 0.42 um up, and global routing keeps 30 % of each layer in reserve
export MAKE_TRACKS = $(SAR_CTRL_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_CTRL_HOME)/fastroute.tcl

# the kit's Liberty limits every net to a fanout of 8, the clock tree's too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree runs in post_cts.tcl, with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_CTRL_HOME)/post_cts.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, printed into the final report's log
export POST_FINAL_REPORT_TCL = $(SAR_CTRL_HOME)/corner_slack.tcl
