# Runs every tests/*.test and ends with "N passed, N failed"

package require tcltest 2.5

set test_dir [file dirname [file normalize [info script]]]
set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root ebers-tests-[pid]]
file mkdir $scratch

tcltest::configure -testdir $test_dir -tmpdir $scratch {*}$argv
set tcltest::testSingleFile false

# Known misses
# A test that carries the knownMiss constraint still runs and counts,
# but its failure does not fail the suite. Each one says why in a
# comment above it.
tcltest::testConstraint knownMiss 1

set unexpected_failures {}
set known_failures {}
set known_passes {}

rename ::tcltest::test ::tcltest::OriginalTest
proc ::tcltest::test {name description args} {
    variable numTests
    set constraints {}
    if {[string match -* [lindex $args 0]]} {
        if {[dict exists $args -constraints]} {
            set constraints [dict get $args -constraints]
        }
    } elseif {[llength $args] == 3} {
        set constraints [lindex $args 0]
    }
    set failed_before $numTests(Failed)
    uplevel 1 [list ::tcltest::OriginalTest $name $description {*}$args]
    set known [expr {"knownMiss" in $constraints}]
    if {$numTests(Failed) > $failed_before} {
        if {$known} {
            lappend ::known_failures $name
        } else {
            lappend ::unexpected_failures $name
        }
    } elseif {$known} {
        lappend ::known_passes $name
    }
}

# Test files
set source_errors 0
set test_files [lsort [glob -directory $test_dir *.test]]
set tcltest::numTestFiles [llength $test_files]
foreach test_file $test_files {
    if {[catch {source $test_file} message]} {
        puts "error: [file tail $test_file] could not run: $message"
        incr source_errors
    }
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests 1
file delete -force $scratch

# Verdict
set status 0
if {$source_errors > 0} {
    incr failed $source_errors
    set status 1
}
if {[llength $unexpected_failures] > 0} {
    puts "failed: $unexpected_failures"
    set status 1
}
if {[llength $known_failures] > 0} {
    puts "known misses: $known_failures"
}
if {[llength $known_passes] > 0} {
    puts "known misses that now pass, so their constraint can go: $known_passes"
}
if {$skipped > 0} {
    puts "error: $skipped tests were skipped"
    set status 1
}
if {$passed + $failed == 0} {
    puts "error: no tests ran"
    set status 1
}
puts "$passed passed, $failed failed"
exit $status
