# Read noise margin tool, tools/snm.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set cases [file join $test_dir cases]
set snm_tool [file join [file dirname $test_dir] tools snm.tcl]

# Run the tool with SIGNOFF_* cleared, plus any given in "-env {NAME value}".
# Returns exit code, stdout and stderr.
proc snm {args} {
    set settings {}
    if {[lindex $args 0] eq "-env"} {
        set settings [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }

    set out_file [file join [temporaryDirectory] snm_stdout.txt]
    set err_file [file join [temporaryDirectory] snm_stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::snm_tool {*}$args > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "snm.tcl did not run: $message"
        }
        set code [lindex $error_code 2]
    }

    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    return [list $code [read_text $out_file] [read_text $err_file]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    return $text
}

proc case {name} {
    file join $::cases $name
}

# The figure NAME from a successful run, or an error that shows the run.
proc figure {result name} {
    lassign $result code stdout stderr
    if {$code != 0} {
        error "exit $code: $stderr"
    }
    set matches [regexp -all -inline -line "^$name = (\[0-9\]+\\.\[0-9\]+)\$" $stdout]
    if {[llength $matches] != 2} {
        error "no single \"$name = <number>\" line in: $stdout"
    }
    return [lindex $matches 1]
}

# Figures are printed to 1 uV, so this is as tight as a check can be.
proc near {value expected} {
    expr {abs($value - $expected) <= 0.0015}
}

# A failure: non-zero exit, the message on stderr, and no figure.
proc refused {result pattern} {
    lassign $result code stdout stderr
    expr {$code != 0 && [regexp -nocase -- $pattern $stderr]
          && ![regexp -line {^rsnm} $stdout]}
}

# Dense copy of a piecewise-linear curve in the two-vector wrdata layout.
# Every corner of the test curves lies on the 5 mV grid, so the copy is the
# same curve. The scale column reads 3 mV above the node, as a forcing
# resistor would leave it, so a tool that took the scale would be caught.
proc write_dense {source path} {
    set channel [open $source r]
    set points {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne ""} {
            lappend points [regexp -all -inline {\S+} $line]
        }
    }
    close $channel

    set out [open $path w]
    for {set step 0} {$step <= 200} {incr step} {
        set x [expr {$step / 200.0}]
        foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
            lassign $point x0 y0
            lassign $next x1 y1
            if {$x >= $x0 && $x <= $x1} {
                set y [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
                break
            }
        }
        set scale [expr {$x + 0.003}]
        puts $out [format " %.10e  %.10e  %.10e  %.10e " $scale $x $scale $y]
    }
    close $out
}

# Known answers
# The ideal steps run at 1 V and 0 V with a straight fall between, from
# 0.4 V to 0.6 V (step.txt) or from 0.2 V to 0.4 V (early_step.txt).
# Along the diagonal q - qb = c, the square side is the distance in q
# between the two curves, and its largest value falls on a corner.

# Symmetric steps: at c = -0.6 curve A is at its corner (0.4, 1) and
# curve B at (0, 0.6), so both lobes are 0.4 V.
test snm-1.1 {symmetric ideal steps give 400 mV in each lobe} -body {
    set result [snm [case step.txt] [case step.txt]]
    list [near [figure $result rsnm_mv] 400.0] \
         [near [figure $result rsnm_q0_mv] 400.0] \
         [near [figure $result rsnm_q1_mv] 400.0]
} -result {1 1 1}

# Curve B falls early. Lobe q = 0: at c = -0.4, B is at its corner
# (0, 0.4) and A on its fall at q = 0.4 + 0.2 (c + 0.6) / 1.2 = 13/30.
# Lobe q = 1: at c = 0.6, A is at its corner (0.6, 0) and B on its fall
# at q = (c + 0.4) / 1.2 = 5/6, a side of 7/30 V.
test snm-1.2 {unequal lobes, the weaker one second} -body {
    set result [snm [case step.txt] [case early_step.txt]]
    list [near [figure $result rsnm_q0_mv] [expr {13000.0 / 30}]] \
         [near [figure $result rsnm_q1_mv] [expr {7000.0 / 30}]] \
         [near [figure $result rsnm_mv] [expr {7000.0 / 30}]]
} -result {1 1 1}

# The same pair mirrored about q = qb, so the lobes trade places.
test snm-1.3 {unequal lobes, the weaker one first} -body {
    set result [snm [case early_step.txt] [case step.txt]]
    list [near [figure $result rsnm_q0_mv] [expr {7000.0 / 30}]] \
         [near [figure $result rsnm_q1_mv] [expr {13000.0 / 30}]] \
         [near [figure $result rsnm_mv] [expr {7000.0 / 30}]]
} -result {1 1 1}

# A read-disturbed inverter (sag.txt): 1 V, 0.95 V at 0.2 V, 0.2 V at 0.5 V,
# 0.1 V at 1 V. At c = -0.3, B is at its corner (0.2, 0.5) and A on its
# fall at q = 0.2 + 0.3 (c + 0.75) / 1.05, a side of 9/70 V. Beyond each
# stable point the curves leave a 20 mV sliver that is no lobe.
test snm-1.4 {read-disturbed symmetric cell} -body {
    set result [snm [case sag.txt] [case sag.txt]]
    list [near [figure $result rsnm_q0_mv] [expr {9000.0 / 70}]] \
         [near [figure $result rsnm_q1_mv] [expr {9000.0 / 70}]] \
         [near [figure $result rsnm_mv] [expr {9000.0 / 70}]]
} -result {1 1 1}

# With curve B falling by qb = 0.15 V, the q = 1 state is gone and the
# curves meet once, near (0.1, 1). The 20 mV sliver beyond that point
# must not be read as the lost lobe.
test snm-1.5 {a collapsed lobe gives 0} -body {
    set result [snm [case sag.txt] [case early_sag.txt]]
    list [figure $result rsnm_mv] [figure $result rsnm_q1_mv]
} -result {0.000 0.000}

# The same pair keeps its q = 0 lobe. At c = 0.05 curve B is at its
# corner (0.2, 0.15) and curve A on its fall at q = (c + 1.45) / 3.5,
# a side of 3/7 - 1/5 = 8/35 V.
test snm-1.11 {a collapsed lobe leaves the other lobe's size} -body {
    set result [snm [case sag.txt] [case early_sag.txt]]
    list [near [figure $result rsnm_q0_mv] [expr {8000.0 / 35}]] \
         [figure $result rsnm_q1_mv] [figure $result rsnm_mv]
} -result {1 0.000 0.000}

# Mirrored, the q = 1 lobe survives with the same size.
test snm-1.12 {a collapsed lobe, mirrored} -body {
    set result [snm [case early_sag.txt] [case sag.txt]]
    list [figure $result rsnm_q0_mv] \
         [near [figure $result rsnm_q1_mv] [expr {8000.0 / 35}]] \
         [figure $result rsnm_mv]
} -result {0.000 1 0.000}

test snm-1.6 {dense two-vector wrdata files in SIGNOFF_DIR} -setup {
    set run_dir [makeDirectory run]
    write_dense [case step.txt] [file join $run_dir butterfly_q.txt]
    write_dense [case early_step.txt] [file join $run_dir butterfly_qb.txt]
} -body {
    set result [snm -env [list SIGNOFF_DIR $run_dir SIGNOFF_VDD 1.0]]
    list [near [figure $result rsnm_q0_mv] [expr {13000.0 / 30}]] \
         [near [figure $result rsnm_mv] [expr {7000.0 / 30}]]
} -cleanup {
    removeDirectory run
} -result {1 1}

test snm-1.7 {files given on the command line override SIGNOFF_DIR} -body {
    set result [snm -env [list SIGNOFF_DIR [case nowhere]] \
                    [case step.txt] [case early_step.txt]]
    near [figure $result rsnm_mv] [expr {7000.0 / 30}]
} -result 1

test snm-1.8 {the figure line has the signoff form} -body {
    lassign [snm -vdd 1.0 [case sag.txt] [case sag.txt]] code stdout
    regexp -line {^rsnm_mv = [0-9]+\.[0-9]{3}$} $stdout
} -result 1

# Refused input
test snm-2.1 {missing file} -body {
    refused [snm [case absent.txt] [case step.txt]] {absent\.txt: no such file}
} -result 1

test snm-2.2 {missing default file in SIGNOFF_DIR} -setup {
    set run_dir [makeDirectory empty_run]
} -body {
    refused [snm -env [list SIGNOFF_DIR $run_dir]] {butterfly_q\.txt: no such file}
} -cleanup {
    removeDirectory empty_run
} -result 1

test snm-2.3 {no files and no SIGNOFF_DIR} -body {
    refused [snm] {SIGNOFF_DIR is not set}
} -result 1

test snm-2.4 {one file only} -body {
    refused [snm [case step.txt]] {two curve files}
} -result 1

test snm-2.5 {empty file} -body {
    refused [snm [case step.txt] [case empty.txt]] {empty\.txt: no data}
} -result 1

test snm-2.6 {garbled number} -body {
    refused [snm [case garbled.txt] [case step.txt]] {garbled\.txt:2: cannot parse}
} -result 1

test snm-2.7 {line cut short} -body {
    refused [snm [case truncated.txt] [case step.txt]] {truncated\.txt:3: expected 4 columns, found 3}
} -result 1

test snm-2.8 {vector names from wr_vecnames} -body {
    refused [snm [case named.txt] [case step.txt]] {named\.txt:1: cannot parse}
} -result 1

test snm-2.9 {NaN} -body {
    refused [snm [case step.txt] [case nan.txt]] {nan\.txt:2: not a finite number}
} -result 1

test snm-2.10 {too few points} -body {
    refused [snm [case two_points.txt] [case step.txt]] {two_points\.txt: 2 points, at least 3}
} -result 1

test snm-2.11 {sweep cut short} -body {
    refused [snm [case step.txt] [case half_sweep.txt]] {half_sweep\.txt: the sweep runs from 0\.0 V to 0\.6 V, not 0 to 1\.0 V}
} -result 1

test snm-2.12 {sweep short of SIGNOFF_VDD} -body {
    refused [snm -env {SIGNOFF_VDD 1.2} [case step.txt] [case step.txt]] {not 0 to 1\.2 V}
} -result 1

test snm-2.13 {sweep short of -vdd} -body {
    refused [snm -vdd 1.45 [case step.txt] [case step.txt]] {not 0 to 1\.45 V}
} -result 1

test snm-2.14 {sweep running backwards} -body {
    refused [snm [case step.txt] [case backwards.txt]] {backwards\.txt: the forced node does not rise}
} -result 1

# wavy.txt weaves across the fall of step.txt near the metastable point,
# as mismatched soft read curves do at sf. The q = 1 lobe is the corner
# bounded by qb = 0, q = 0.6 - qb / 5 and q + qb = 1, so a square from
# (0.6, 0) reaches 0.2 V. The q = 0 lobe is only the pocket under qb = 1,
# between B (q = 0.3 + 0.8 (1 - qb)) and A (q = 0.4 + (1 - qb) / 5); a
# square of side s there needs 0.3 + 1.8 s <= 0.4, so s = 1/18 V.
test snm-1.9 {weaving curves, the lobes either side of the weave} -body {
    set result [snm [case step.txt] [case wavy.txt]]
    list [near [figure $result rsnm_q0_mv] [expr {1000.0 / 18}]] \
         [near [figure $result rsnm_q1_mv] 200.0] \
         [near [figure $result rsnm_mv] [expr {1000.0 / 18}]] \
         [regexp {cross 2 times} [lindex $result 2]]
} -result {1 1 1 1}

# weave.txt is step.txt mirrored, with a shallow run through the centre
# that crosses A three times. The corner lobes keep their 400 mV, since
# the bottom edge of the upper square still meets B at (0, 0.6) and the
# left edge of the lower square meets A at (0.6, 0).
test snm-1.10 {a weave at the centre leaves the corner lobes alone} -body {
    set result [snm [case step.txt] [case weave.txt]]
    list [near [figure $result rsnm_q0_mv] 400.0] \
         [near [figure $result rsnm_q1_mv] 400.0]
} -result {1 1}

cleanupTests
