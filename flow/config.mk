export DESIGN_NAME = fadc_test
export DESIGN_NICKNAME = fadc_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FADC_ROOT)/rtl/fadc_test.sv
export SDC_FILE = $(FADC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS = $(FADC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FADC_ROOT)/flow/fastroute.tcl
