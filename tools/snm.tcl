# Read static noise margin of the weaker butterfly lobe, from two ngspice wrdata curves

set usage "usage: tclsh tools/snm.tcl ?-vdd VOLTS? ?CURVE_Q CURVE_QB?"

# Both sweeps must reach 0 and VDD on the forced node within this much (V).
# The forcing resistor offsets the node from its source by the cell current.
set span_tolerance 0.005
set minimum_points 3

proc fail {message} {
    puts stderr "snm: $message"
    exit 1
}

proc is_number {token} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $token
}

# Read one wrdata file into a list of {forced response} pairs.
# wrdata writes "scale value" for one vector, and for two vectors
# "scale forced scale response"; then we take the node voltages.
proc read_curve {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel

    set points {}
    set columns 0
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach token $fields {
            if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $token]} {
                fail "$path:$line_number: not a finite number ($token)"
            }
            if {![is_number $token]} {
                fail "$path:$line_number: cannot parse \"[string trim $line]\""
            }
        }
        if {$columns == 0} {
            set columns [llength $fields]
            if {$columns != 2 && $columns != 4} {
                fail "$path:$line_number: expected 2 or 4 columns, found $columns"
            }
        } elseif {[llength $fields] != $columns} {
            fail "$path:$line_number: expected $columns columns, found [llength $fields]"
        }
        if {$columns == 2} {
            lassign $fields forced response
        } else {
            lassign $fields scale forced scale_again response
            if {$scale != $scale_again} {
                fail "$path:$line_number: the two scale columns differ"
            }
        }
        lappend points [list [expr {double($forced)}] [expr {double($response)}]]
    }

    if {[llength $points] == 0} {
        fail "$path: no data"
    }
    if {[llength $points] < $::minimum_points} {
        fail "$path: [llength $points] points, at least $::minimum_points are needed"
    }
    return $points
}

# The forced node must rise through the whole sweep, and the response
# must never climb as fast as it, so that every diagonal line meets the
# curve once.
proc check_curve {path points vdd} {
    set previous_forced ""
    set previous_offset ""
    foreach point $points {
        lassign $point forced response
        set offset [expr {$forced - $response}]
        if {$previous_forced ne "" && $forced <= $previous_forced} {
            fail "$path: the forced node does not rise at $forced V"
        }
        if {$previous_offset ne "" && $offset <= $previous_offset} {
            fail "$path: the response rises as fast as the forced node at $forced V"
        }
        set previous_forced $forced
        set previous_offset $offset
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first) > $::span_tolerance || abs($last - $vdd) > $::span_tolerance} {
        fail "$path: the sweep runs from $first V to $last V, not 0 to $vdd V"
    }
}

# Position along q of a curve where it meets the line q - qb = c.
# Each curve is held as {c q} pairs, sorted by c.
proc q_at {curve c} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $c} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] c0 q0
    lassign [lindex $curve $high] c1 q1
    return [expr {$q0 + ($q1 - $q0) * ($c - $c0) / ($c1 - $c0)}]
}

# Arguments
set vdd ""
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-vdd"} {
        incr index
        set vdd [lindex $argv $index]
        if {![is_number $vdd] || $vdd <= 0} {
            fail "-vdd needs a positive voltage\n$usage"
        }
    } elseif {[string match -* $argument] && ![is_number $argument]} {
        fail "unknown option $argument\n$usage"
    } else {
        lappend files $argument
    }
}
if {[llength $files] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no curve files given and SIGNOFF_DIR is not set\n$usage"
    }
    set files [list [file join $env(SIGNOFF_DIR) butterfly_q.txt] \
                    [file join $env(SIGNOFF_DIR) butterfly_qb.txt]]
} elseif {[llength $files] != 2} {
    fail "two curve files are needed\n$usage"
}
lassign $files path_q path_qb

# Curves
set curve_q [read_curve $path_q]
set curve_qb [read_curve $path_qb]

if {$vdd eq "" && [info exists env(SIGNOFF_VDD)] && $env(SIGNOFF_VDD) ne ""} {
    set vdd $env(SIGNOFF_VDD)
    if {![is_number $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is not a positive voltage ($vdd)"
    }
}
if {$vdd eq ""} {
    set vdd [lindex $curve_q end 0]
}
check_curve $path_q $curve_q $vdd
check_curve $path_qb $curve_qb $vdd

# Rotate by 45 degrees
# Along a line q - qb = c the two curves are a square's diagonal apart,
# and that square's side is their distance along q.
# Curve A is (q, qb) directly. Curve B is forced qb, so it is mirrored
# and its c runs backwards along its own sweep.
set rotated_a {}
foreach point $curve_q {
    lassign $point q qb
    lappend rotated_a [list [expr {$q - $qb}] $q]
}
set rotated_b {}
foreach point [lreverse $curve_qb] {
    lassign $point qb q
    lappend rotated_b [list [expr {$q - $qb}] $q]
}

set c_low [expr {max([lindex $rotated_a 0 0], [lindex $rotated_b 0 0])}]
set c_high [expr {min([lindex $rotated_a end 0], [lindex $rotated_b end 0])}]
if {$c_low >= $c_high} {
    fail "the two curves do not overlap along the diagonal"
}

# Separation at every sample of either curve
# Both curves are straight between samples, so the separation is too,
# and its extremes fall on these points.
set diagonals {}
foreach point [concat $rotated_a $rotated_b] {
    set c [lindex $point 0]
    if {$c >= $c_low && $c <= $c_high} {
        lappend diagonals $c
    }
}
set diagonals [lsort -real -unique $diagonals]
set separation {}
foreach c $diagonals {
    lappend separation [expr {[q_at $rotated_a $c] - [q_at $rotated_b $c]}]
}

# Metastable crossing
# Along rising c the separation is positive in the q = 0 lobe and
# negative in the q = 1 lobe, so the metastable point is where it turns
# from positive to negative. The stable points turn the other way, and
# beyond them lie slivers that are not lobes.
# With mismatch the two soft read curves can weave across each other
# near the metastable point, which gives several such turns. The q = 0
# lobe then ends at the first and the q = 1 lobe starts at the last,
# and the small pockets in between are part of neither.
set crossings {}
set stable_turns {}
set last_sign 0
set last_index -1
for {set index 0} {$index < [llength $separation]} {incr index} {
    set value [lindex $separation $index]
    set sign [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
    if {$sign == 0} {
        continue
    }
    if {$last_sign == 1 && $sign == -1} {
        lappend crossings [list $last_index $index]
    }
    if {$last_sign == -1 && $sign == 1} {
        lappend stable_turns $index
    }
    set last_sign $sign
    set last_index $index
}

if {[llength $crossings] > 1} {
    puts stderr "snm: note: the curves cross [llength $crossings] times near the metastable point"
}

set lobe_q0 0.0
set lobe_q1 0.0
if {[llength $crossings] >= 1} {
    set positive [lindex $crossings 0 0]
    set negative [lindex $crossings end 1]
    for {set index $positive} {$index >= 0 && [lindex $separation $index] > 0} {incr index -1} {
        set lobe_q0 [expr {max($lobe_q0, [lindex $separation $index])}]
    }
    for {set index $negative} {$index < [llength $separation] && [lindex $separation $index] < 0} {incr index} {
        set lobe_q1 [expr {max($lobe_q1, -[lindex $separation $index])}]
    }
} else {
    # One lobe has collapsed, so the curves meet only at the surviving stable
    # point, where the separation turns from negative to positive. A q = 0
    # state lies at negative c and keeps the positive run after it. A q = 1
    # state lies at positive c and keeps the negative run before it. The run
    # on the far side is a sliver, not a lobe.
    puts "note: the curves never cross from one lobe to the other, so a lobe has collapsed"
    if {[llength $stable_turns] == 1} {
        set turn [lindex $stable_turns 0]
        if {[lindex $diagonals $turn] < 0} {
            for {set index $turn} {$index < [llength $separation]} {incr index} {
                set lobe_q0 [expr {max($lobe_q0, [lindex $separation $index])}]
            }
        } else {
            for {set index [expr {$turn - 1}]} {$index >= 0} {incr index -1} {
                set lobe_q1 [expr {max($lobe_q1, -[lindex $separation $index])}]
            }
        }
    }
}

puts [format "rsnm_q0_mv = %.3f" [expr {1000.0 * $lobe_q0}]]
puts [format "rsnm_q1_mv = %.3f" [expr {1000.0 * $lobe_q1}]]
puts [format "rsnm_mv = %.3f" [expr {1000.0 * min($lobe_q0, $lobe_q1)}]]
