# EBERS build and checks

SIGNOFF_CORES ?= 6
PATTERNS := march address read standby
STIMULUS := benches/stimulus/harness.spice $(foreach pattern,$(PATTERNS),benches/stimulus/$(pattern).spice)

.PHONY: all controller stimulus sim test signoff clean

all: controller stimulus

controller: build/ebers_ctrl.spice

build/ebers_ctrl.json: rtl/ebers_ctrl.sv tools/synth_ctrl.tcl
	TMPDIR=/tmp yosys -q -c tools/synth_ctrl.tcl

build/ebers_ctrl.spice: build/ebers_ctrl.json tools/ctrl_netlist.tcl
	tclsh tools/ctrl_netlist.tcl build/ebers_ctrl.json build/ebers_ctrl.spice

# The stimulus files are committed; this remakes them from their generator.
stimulus: tools/stimulus.tcl
	tclsh tools/stimulus.tcl harness benches/stimulus
	for pattern in $(PATTERNS); do tclsh tools/stimulus.tcl $$pattern benches/stimulus || exit 1; done

sim: all
	signoff sim signoff/ebers.toml march --corner tt --samples 0 --at lv_mode=0

test: all
	tclsh tests/all.tcl
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES)

signoff: all
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES)

clean:
	rm -rf build
