# EBERS controller constraints

# Mode
# The slow corner (1.44 V) lies in low-voltage mode and the fast one (1.95 V) in run mode, so the
# timing script sets ebers_mode to lv or run with one corner loaded. The flow loads both corners
# in one session and repairs them against low-voltage mode, which binds at the slow corner. Run
# mode's tighter numbers at the fast corner are checked by the timing script alone.
if {[info exists ::ebers_mode]} {
    set mode $::ebers_mode
} else {
    set mode lv
}

# Period, shortest high time, and pin setup and hold as in the clock and pin timing table
# Every output gets the budget of the clock stage, from the clock pin to wl_en. We keep a
# quarter of each access limit as margin, and the read testbench gives the decoder, replica,
# sense and output stages 2.6 ns at ss, -40 C and 1.62 V in run mode and 4.0 ns at 1.45 V in
# low-voltage mode. That leaves the clock stage 1.15 ns of 3.75 ns and 4.95 ns of 9 ns.
switch $mode {
    run     { lassign {10 5 0.5 1.0 1.15} period high setup hold stage }
    lv      { lassign {25 12 1.0 1.5 4.95} period high setup hold stage }
    default { error "ebers_mode is $mode, not run or lv" }
}

# Clocks
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# rbl_done is the replica detector's self-timed return and clocks done_t alone. It gets a clock
# of its own so that done_t and the paths from it are timed, and both crossings with clk are
# bounded below instead of by a phase that does not exist.
create_clock -name replica -period $period [get_ports rbl_done]

# Inputs
# The table gives no window for rst_n. We hold its release to the same window as the other
# inputs, so it is timed as recovery and removal at the clk flops.
set inputs [get_ports {rst_n ce we addr[*] din[*]}]
set_input_delay -clock clk -max [expr {$period - $setup}] $inputs
set_input_delay -clock clk -min $hold $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n ce we addr[*] din[*] rwl rbl_done}]

# Outputs
# Every output drives gates of the macro's decoder, control drivers or write drivers, which
# have no window of their own. Each must settle within the clock stage of the edge that
# launched it, which may be the falling clock edge or rbl_done as well as the rising clock
# edge, so the budget is a maximum delay from both clocks. The zero output delay only marks the
# ports as endpoints of clk.
set outputs [all_outputs]
set_output_delay -clock clk 0 $outputs
set_load 0.013 $outputs
set_max_delay $stage -from [get_clocks {clk replica}] -to $outputs

# rwl is the dummy wordline, a second analog return, and has no clock and no input delay. Its
# paths through the output gates to pre_n and we_en get the same bound.
set_max_delay $stage -from [get_ports rwl] -to $outputs

# Crossings with the replica clock
# rbl_done rises only after wl_en has run through the decoder, the dummy row and the replica
# column, and wl_en is decoded from start_t, so start_t is at done_t long before its clock. The
# bound keeps that true in the layout.
set_max_delay $stage -from [get_clocks clk] -to [get_clocks replica] -ignore_clock_latency
set_false_path -hold -from [get_clocks clk] -to [get_clocks replica]

# A hold check of done_t's paths against the outputs' clk endpoints has no meaning, as rbl_done
# has no phase to clk.
set_false_path -hold -from [get_clocks replica] -to $outputs

# stop_t holds 0 through reset and takes start_t, which stays 0 until the first rising edge
# after the release, so a release near a falling edge cannot change it. The release window is
# counted from the rising edge and would otherwise put a falling edge inside it.
set_false_path -from [get_ports rst_n] -fall_to [get_clocks clk]

# rbl_done stays low through reset and rises at the earliest in the first access after its
# release, a clock edge later, so done_t's reset needs no recovery or removal check.
set_false_path -from [get_ports rst_n] -to [get_clocks replica]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
