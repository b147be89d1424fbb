# Calibration map on IHP SG13G2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = vernier_map
export DESIGN_NICKNAME = vernier_map
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vernier_map.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The RTL's latch gate is swapped for the kit's sg13g2_lgcp_1 at elaboration
export SYNTH_BLACKBOXES = vernier_clock_gate
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl
export CLOCK_GATE_VERILOG = $(FLOW_DIR)/clock_gate.v

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/place_gates.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the Liberty fanout limit of 8, rooted at the gates
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
export PRE_CTS_TCL = $(FLOW_DIR)/cts_nets.tcl

# Leave out decap fillers, whose leakage would take several uA of the quiescent budget
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The power grid drop analysis is not needed for a block this size
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
