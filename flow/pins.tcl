# Pins of the EBERS controller where the macro joins them
# Column pitch and port offsets come from the drawn column and control driver through the
# flow script.

foreach name {EBERS_COLUMN_PITCH EBERS_DIN_X EBERS_RST_N_X EBERS_DRIVER_PRE_N_IN_X
              EBERS_DRIVER_READ_IN_X EBERS_DRIVER_SA_ISO_IN_X EBERS_DRIVER_WE_EN_IN_X} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set pitch $::env(EBERS_COLUMN_PITCH)
set block [ord::get_db_block]
set die [$block getDieArea]
set width [ord::dbu_to_microns [$die xMax]]
set height [ord::dbu_to_microns [$die yMax]]

proc pin {name layer x y} {
    set size [expr {$layer eq "met2" ? {0.28 0.8} : {0.8 0.3}}]
    place_pin -pin_name $name -layer $layer -location [list $x $y] -pin_size $size -force_to_die_boundary
}

# Column controls, straight up into the control driver's inputs
set controls {}
foreach {name port} {pre_n PRE_N_IN read_q READ_IN sa_iso SA_ISO_IN we_en WE_EN_IN} {
    set x $::env(EBERS_DRIVER_${port}_X)
    pin $name met2 $x $height
    lappend controls $x
}

# Data, up past the control driver to each column's write driver and down to the macro's pins
# A data pin that would land on a control pin moves two tracks aside, which its join takes as
# its one L.
for {set bit 0} {$bit < 16} {incr bit} {
    set x [expr {$bit * $pitch + $::env(EBERS_DIN_X)}]
    foreach control $controls {
        if {abs($x - $control) < 0.6} {
            set x [expr {$x < $control ? $control - 0.92 : $control + 0.92}]
        }
    }
    pin "din_q\[$bit\]" met2 $x $height
    pin "din\[$bit\]" met2 [expr {$bit * $pitch + $::env(EBERS_DIN_X)}] 0
}

# Other inputs from the macro's bottom edge
foreach name {clk rst_n ce we addr[0] addr[1] addr[2] addr[3]} column {4 5 6 7 8 9 10 11} {
    pin $name met2 [expr {$column * $pitch + $::env(EBERS_RST_N_X) - 0.3}] 0
}

# Decoder on the left, replica on the right
foreach name {addr_q[0] addr_q[1] addr_q[2] addr_q[3] wl_en} step {1 2 3 4 5} {
    pin $name met3 0 [expr {$height - 1.36 * $step}]
}
foreach name {rwl rbl_done} step {1 2} {
    pin $name met3 $width [expr {$height - 1.36 * $step}]
}
