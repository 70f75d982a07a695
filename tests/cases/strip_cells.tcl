# Small layouts for the one-strip check, written as GDS into $env(STRIP_CASES)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# NMOS strip along y = 0 to 0.6 with a contact at its left end, the PMOS strip in
# the well above, and one inverter gate at each x of GATES from y1 to y2
proc cell {gates} {
    rect nwell -0.2 1.3 3.2 2.8
    rect pdiff 0.7 1.7 2.3 2.1
    rect pdc 0.8 1.8 0.97 1.97
    rect pdc 2.03 1.8 2.2 1.97
    rect ndiff 0 0 3.0 0.6
    rect ndc 0.06 0.2 0.23 0.37
    foreach x {0.5 2.5} {
        rect poly $x -0.2 [expr {$x + 0.15}] 0.8
    }
    foreach {x y1 y2} $gates {
        rect poly $x $y1 [expr {$x + 0.15}] $y2
    }
    rect pc 1.09 1.0 1.26 1.17
}

proc write_case {name body} {
    load $name -quiet
    eval $body
    gds write [file join $::env(STRIP_CASES) $name.gds]
}

# Pass gates at the ends, both pull-downs between them
write_case strip_one {
    cell {1.1 -0.2 2.3 1.9 -0.2 2.3}
}

# The first cell without its well
write_case strip_no_well {
    cell {1.1 -0.2 2.3 1.9 -0.2 2.3}
    box values -0.2um 1.3um 3.2um 2.8um
    erase nwell
}

# The right pull-down on its own island on the far side of the n-well
write_case strip_island {
    cell {1.1 -0.2 2.3 1.9 1.5 4.0}
    rect ndiff 1.6 3.2 2.4 3.8
    rect ndc 2.14 3.4 2.31 3.57
}

quit -noprompt
