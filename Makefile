# EBERS build and checks

SIGNOFF_CORES ?= 6
PATTERNS := march address read standby power_up
STIMULUS := build/stimulus/harness.spice $(foreach pattern,$(PATTERNS),build/stimulus/$(pattern).spice)

.PHONY: all controller stimulus sim test signoff clean

all: controller stimulus

controller: build/ebers_ctrl.spice

build/ebers_ctrl.json: rtl/ebers_ctrl.sv tools/synth_ctrl.tcl
	TMPDIR=/tmp yosys -q -c tools/synth_ctrl.tcl

build/ebers_ctrl.spice: build/ebers_ctrl.json tools/ctrl_netlist.tcl
	tclsh tools/ctrl_netlist.tcl build/ebers_ctrl.json build/ebers_ctrl.spice

stimulus: $(STIMULUS)

build/stimulus/harness.spice: tools/stimulus.tcl
	mkdir -p build/stimulus
	tclsh tools/stimulus.tcl harness build/stimulus

build/stimulus/%.spice: tools/stimulus.tcl
	mkdir -p build/stimulus
	tclsh tools/stimulus.tcl $* build/stimulus

sim: all
	signoff sim signoff/ebers.toml march --corner tt --samples 0 --at lv_mode=0

test: all
	tclsh tests/all.tcl
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES)

signoff: all
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES)

clean:
	rm -rf build

.PHONY: sizing-sweep
sizing-sweep:
	tclsh tools/sizing_sweep.tcl
