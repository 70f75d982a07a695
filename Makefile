# EBERS build and checks

# A macro run holds 2.7 GB, so seven fit in 24 GB beside the column's one.
SIGNOFF_CORES ?= 7
COLUMN_CORES ?= 1
PATTERNS := march address read standby power_up
STIMULUS := build/stimulus/harness.spice $(foreach pattern,$(PATTERNS),build/stimulus/$(pattern).spice)

.PHONY: all controller stimulus sim test signoff clean

all: controller stimulus layout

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
	$(MAKE) strip-check
	$(MAKE) signoff

# The column's small runs share the machine with the macro's, and its log is
# printed once the macro's run has ended.
signoff: all
	signoff run signoff/column.toml -j $(COLUMN_CORES) > build/column_signoff.log 2>&1 & column=$$!; \
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES); ebers=$$?; \
	wait $$column; column=$$?; \
	cat build/column_signoff.log; \
	test $$ebers -eq 0 && test $$column -eq 0

clean:
	rm -rf build

.PHONY: sizing-sweep
sizing-sweep:
	tclsh tools/sizing_sweep.tcl

# Column layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(foreach cell,ebers_bitcell ebers_precharge ebers_write_driver ebers_sense_amp ebers_column,build/layout/$(cell).gds)

.PHONY: layout strip-check plot-column

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/ebers_column.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ebers_column.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| (tail -20 build/layout/magic.log; exit 1)

strip-check: build/layout/ebers_bitcell.gds
	tclsh tools/strip_check.tcl build/layout/ebers_bitcell.gds ebers_bitcell

plot-column: doc/plots/column.png

doc/plots/column.png: build/layout/ebers_column.gds tools/plot_column.py
	mkdir -p doc/plots
	$(PYTHON_EXE) tools/plot_column.py build/layout/ebers_column.gds $@

# Bit-cell offset sweep and crossings

.PHONY: offset-sweep plot-offset crossings

offset-sweep:
	tclsh tools/offset_sweep.tcl

plot-offset: doc/plots/offset.png

doc/plots/offset.png: doc/sweeps/offset.csv tools/plot_offset.gp
	mkdir -p doc/plots
	gnuplot -e "csv='doc/sweeps/offset.csv'; png='$@'" tools/plot_offset.gp

crossings:
	tclsh tools/crossings.tcl

# Model sweeps

.PHONY: model-supply model-corners plot-access

model-supply:
	tclsh tools/model_sweep.tcl supply

model-corners:
	tclsh tools/model_sweep.tcl corners

plot-access: doc/plots/access_supply.png

doc/plots/access_supply.png: doc/sweeps/model_supply.csv tools/plot_model_supply.gp
	mkdir -p doc/plots
	gnuplot -e "csv='doc/sweeps/model_supply.csv'; png='$@'" tools/plot_model_supply.gp

# Controller flow

.PHONY: flow

flow:
	bash flow/run_flow.sh
