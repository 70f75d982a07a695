# Drawing helpers shared by the EBERS layout scripts, in um on the 5 nm grid

proc grid {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# A square of SIZE around (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

proc li_m1 {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}

proc m1_m2 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc li_m2 {x y} {
    square mcon $x $y 0.17
    m1_m2 $x $y
}

# Horizontal and vertical wires of width WIDE between two points on one line
proc hwire {layer y x1 x2 {wide 0.26}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $wide / 2}] [expr {max($x1, $x2)}] [expr {$y + $wide / 2}]
}

proc vwire {layer x y1 y2 {wide 0.17}} {
    rect $layer [expr {$x - $wide / 2}] [expr {min($y1, $y2)}] [expr {$x + $wide / 2}] [expr {max($y1, $y2)}]
}

# Substrate and well taps with their li1 and met1
proc tap {type x y} {
    rect [expr {$type eq "p" ? "psd" : "nsd"}] [expr {$x - 0.205}] [expr {$y - 0.165}] \
        [expr {$x + 0.205}] [expr {$y + 0.165}]
    square [expr {$type eq "p" ? "psc" : "nsc"}] $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.17
}

proc new_cell {name} {
    load $name -quiet
    select top cell
    erase *
    foreach instance [cellname list childinst $name] {
        select cell $instance
        delete
    }
}


# Kit device from its generator, centred on (x, y) in the cell being drawn.
# TYPE is nfet_01v8 or pfet_01v8 and ARGS the generator's own parameters
# (w, l, nf, topc, botc, ...) over its defaults; the guard ring is off unless asked.
proc device {type name x y args} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $args]
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$parameters]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $generated child 0 0
    identify $name
    return $generated
}
