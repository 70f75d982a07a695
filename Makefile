# EBERS build and checks

# A macro run holds 2.7 GB, so seven fit in 24 GB beside the drawn blocks' one.
SIGNOFF_CORES ?= 7
BLOCK_CORES ?= 1
PATTERNS := march address read standby power_up
STIMULUS := build/stimulus/harness.spice $(foreach pattern,$(PATTERNS),build/stimulus/$(pattern).spice)

.PHONY: all controller stimulus sim test signoff clean

all: controller stimulus layout

controller: build/ebers_ctrl.spice

# The routed controller, whose netlist every transistor testbench simulates
FLOW_SOURCES := rtl/ebers_ctrl.sv $(wildcard flow/*) tools/ctrl_netlist.tcl tools/block_ports.py

build/ebers_ctrl.spice: $(FLOW_SOURCES) build/layout/ebers_column.gds build/layout/ebers_control_driver.gds
	bash flow/run_flow.sh build build/flow
	cp build/flow/ebers_ctrl.spice $@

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

# The drawn blocks' small runs share the machine with the macro's, one after the
# other on one core, and their logs are printed once the macro's run has ended.
BLOCK_CONFIGS := column decoder replica control_driver

signoff: all
	status=0; rm -f build/blocks_failed; \
	for config in $(BLOCK_CONFIGS); do \
		signoff run signoff/$$config.toml -j $(BLOCK_CORES) > build/$${config}_signoff.log 2>&1 \
			|| echo $$config >> build/blocks_failed; \
	done & blocks=$$!; \
	signoff run signoff/ebers.toml -j $(SIGNOFF_CORES) || status=1; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do cat build/$${config}_signoff.log; done; \
	test ! -e build/blocks_failed || { echo "failed: $$(cat build/blocks_failed)"; status=1; }; \
	exit $$status

clean:
	rm -rf build

.PHONY: sizing-sweep
sizing-sweep:
	tclsh tools/sizing_sweep.tcl

# Plots
# The PNGs under doc/plots are committed, and these checks name what a clean machine lacks.
GNUPLOT_CHECK = @command -v gnuplot >/dev/null || { echo "gnuplot is missing: apt-get install gnuplot-nox" >&2; exit 1; }
KLAYOUT_CHECK = @test -n "$(PYTHON_EXE)" && "$(PYTHON_EXE)" -c "import klayout.db, klayout.lay" 2>/dev/null \
	|| { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }

# Column layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(foreach cell,ebers_bitcell ebers_precharge ebers_write_driver ebers_sense_amp ebers_column,build/layout/$(cell).gds)
BLOCK_LAYOUTS := $(foreach block,decoder replica control_driver,build/layout/ebers_$(block).gds)

.PHONY: layout strip-check plot-column

layout: $(LAYOUTS) $(BLOCK_LAYOUTS)

$(LAYOUTS) &: layout/ebers_column.tcl layout/ebers_draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ebers_column.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| (tail -20 build/layout/magic.log; exit 1)

# Blocks drawn against the column, whose pitches and ports they read, with device
# sizes from their own schematics
build/layout/ebers_%.gds: layout/ebers_%.tcl spice/ebers_%.spice layout/ebers_draw.tcl build/layout/ebers_column.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ebers_$*.tcl < /dev/null > build/layout/ebers_$*.log 2>&1 \
		|| (tail -20 build/layout/ebers_$*.log; exit 1)

build/layout/ebers_decoder_load.gds: build/layout/ebers_decoder.gds

strip-check: build/layout/ebers_bitcell.gds
	tclsh tools/strip_check.tcl build/layout/ebers_bitcell.gds ebers_bitcell

plot-column: doc/plots/column.png

doc/plots/column.png: build/layout/ebers_column.gds tools/plot_column.py
	$(KLAYOUT_CHECK)
	mkdir -p doc/plots
	$(PYTHON_EXE) tools/plot_column.py build/layout/ebers_column.gds $@

# Bit-cell offset sweep and crossings

.PHONY: offset-sweep plot-offset crossings

offset-sweep:
	tclsh tools/offset_sweep.tcl

plot-offset: doc/plots/offset.png

doc/plots/offset.png: doc/sweeps/offset.csv tools/plot_offset.gp
	$(GNUPLOT_CHECK)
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
	$(GNUPLOT_CHECK)
	mkdir -p doc/plots
	gnuplot -e "csv='doc/sweeps/model_supply.csv'; png='$@'" tools/plot_model_supply.gp

# Controller flow

.PHONY: flow

flow: build/ebers_ctrl.spice
	bash flow/run_flow.sh time build/flow
