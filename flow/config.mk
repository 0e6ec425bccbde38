export DESIGN_NAME = dal_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dal_ctrl.sdc
export KOMLET_SDC         = $(FLOW_DIR)/dal_ctrl.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too. At 100 um between
# buffers the root drove all 16 leaf buffers of this small block, so the
# H-tree is buffered every 40 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# HOOKS
export POST_SYNTH_TCL        = $(FLOW_DIR)/divider_buffer.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
