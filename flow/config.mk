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
# The block is as wide as the 16 columns above it, and its die, core and pins come from the
# flow script, which reads the column's pitch and ports. It routes on met1 to met3 alone with
# met1 rails and no grid above them, so the macro's met4 straps and dout runs pass over it.
export MAX_ROUTING_LAYER = met3
export MIN_CLK_ROUTING_LAYER = met1
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
# The rails have no source until the macro's straps land on them, so the flow's IR-drop
# analysis, which needs one, is left to the macro.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Cells
# Delay cells are kept out, as in the controller's own synthesis. As hold buffers they add
# more delay at the slow corner than the resizer allows against setup slack at the fast one,
# so hold repair gives up.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# Ports and clock
# Ports are not buffered, since each output drives its block's own buffer and an input
# buffer would cost read energy. The RTL's own clock root drives every flop and is kept
# through the flow's buffer removal, so the tree built on clk reaches that one buffer and
# adds no level. The kit clock gate drives the 16 data flops itself.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_clock.tcl
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -dont_use_dummy_load -clk_nets clk

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
