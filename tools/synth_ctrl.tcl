# Synthesis of the EBERS controller onto sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells kept out of the netlist
# Delay, probe and power-gating cells are left to other flows. The weak _0 sizes are dropped
# because abc picks them for their low input load, though the outputs drive the array.
set avoid {
    sky130_fd_sc_hd__*_0
    sky130_fd_sc_hd__probe_*
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__clkdlybuf*
    sky130_fd_sc_hd__dlygate*
    sky130_fd_sc_hd__dlymetal*
    sky130_fd_sc_hd__clkinvlp_*
    sky130_fd_sc_hd__macro_sparecell
}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

file mkdir build

# Elaboration
read_liberty -lib $liberty
read_verilog -sv rtl/ebers_ctrl.sv
hierarchy -check -top ebers_ctrl
synth -top ebers_ctrl -flatten -noabc

# Output stage
# Precharge and write enable are mapped on their own, after wl_en, because a single abc run
# rebuilds them in parallel with wl_en and loses the order that the array relies on.
select -set tail w:pre_n w:we_en %u %ci1 t:* %i
select -assert-count 2 @tail

# Mapping
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use {t:$_*} @tail %d
abc -liberty $liberty {*}$dont_use @tail
opt_clean -purge

# Checks and area
check -assert
tee -o build/ebers_ctrl.stat stat -liberty $liberty

# Netlists
hierarchy -top ebers_ctrl -purge_lib
write_json build/ebers_ctrl.json
write_verilog -noattr build/ebers_ctrl.v
