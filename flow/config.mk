# EBERS controller on sky130hd, for the OpenROAD-flow-scripts Makefile

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ebers_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ebers_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ebers_ctrl.sdc

# The SDC sets its period by mode, which the flow's search for a period in it cannot follow
export ABC_CLOCK_PERIOD_IN_PS =

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The 4 um margin keeps the pins on met3 clear of the power stripes' via stacks at the core
# edge. With the default margin the router spent minutes on spacing markers between the two.
export CORE_UTILIZATION = 20
export CORE_MARGIN = 4

# Cells
# Delay cells are kept out, as in the controller's own synthesis. As hold buffers they add
# more delay at the slow corner than the resizer allows against setup slack at the fast one,
# so hold repair gives up.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# Ports and clock tree
# The tree is built on clk alone. The kit clock gate drives the 16 data flops itself, as in the
# controller's own netlist, because a tree behind it doubles their clock latency and breaks the
# inputs' hold time at the slow corner.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets clk

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
