FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

# DESIGN
# The flow takes the project's own Yosys netlist. ORFS's synthesis kept the named cells but put a
# buf_1 after every row buffer, and mapped the register to dfrbpq_1 with two inverters on bit 7
# (dfrbp_2 is on the platform's dont-use list), so the lines were no longer alike.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ctrl.sv
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/ctrl/ctrl.v
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
# As wide as the drivers' 19 columns, so the code lines leave ctrl above their own inputs
# (flow/pins.tcl); five rows inside the power ring's margin of the platform's grid.
export DIE_AREA = 0 0 225.6 56.7
export CORE_AREA = 17.76 18.9 207.84 37.8
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The clock tree is ctrl.sv's launch delay, whose buf_2 drives the eight flip-flops as simulated.
# The tree builder is given the CLK pin's net alone, which it skips for its single sink, so it adds
# no buffer. Left to find the nets itself, it tried to rebuild clk_d through dont_touch cells.
export CTS_ARGS = -clk_nets CLK -sink_clustering_enable -repair_clock_nets

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/lines.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
