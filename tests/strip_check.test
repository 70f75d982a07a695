# One-strip check of the bit cell, tools/strip_check.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set strip_tool [file join [file dirname $test_dir] tools strip_check.tcl]

# Returns exit code and stdout of the check.
proc strip_check {args} {
    set out_file [file join [temporaryDirectory] strip_stdout.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::strip_tool {*}$args > $out_file 2>@1} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "strip_check.tcl did not run: $message"
        }
        set code [lindex $error_code 2]
    }
    set channel [open $out_file r]
    set text [read $channel]
    close $channel
    file delete $out_file
    list $code $text
}

# A failure: exit 1 and one line that says FAIL and why.
proc failed {result pattern} {
    lassign $result code text
    expr {$code == 1 && [llength [split [string trim $text] "\n"]] == 1
          && [regexp -- "FAIL, .*$pattern" $text]}
}

# Layouts drawn by Magic from tests/cases/strip_cells.tcl
set case_dir [makeDirectory strip_cases]
set magic_rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(STRIP_CASES) $case_dir
exec magic -dnull -noconsole -rcfile $magic_rc [file join $test_dir cases strip_cells.tcl] \
    < /dev/null > [file join $case_dir magic.log] 2>@1
unset env(STRIP_CASES)

proc case_gds {name} {
    file join $::case_dir $name.gds
}

test strip-1.1 {four NMOS gates on one strip outside the well pass} -body {
    lassign [strip_check [case_gds strip_one] strip_one] code text
    list $code [regexp {^strip check strip_one: pass, 4 NMOS gates on one active shape} $text]
} -result {0 1}

test strip-1.2 {a pull-down on its own island across the well edge fails} -body {
    failed [strip_check [case_gds strip_island] strip_island] {2 separate active shapes}
} -result 1

test strip-1.3 {a cell without an n-well fails} -body {
    failed [strip_check [case_gds strip_no_well] strip_no_well] {no n-well in the cell}
} -result 1

test strip-2.1 {missing layout} -body {
    failed [strip_check [file join $case_dir absent.gds] strip_one] {no layout .*absent\.gds}
} -result 1

test strip-2.2 {unreadable layout} -setup {
    set junk [makeFile "* not a layout\n" junk.gds]
} -body {
    failed [strip_check $junk strip_one] {cannot read}
} -cleanup {
    removeFile junk.gds
} -result 1

test strip-2.3 {layout cut short} -setup {
    set channel [open [case_gds strip_one] rb]
    set head [read $channel 300]
    close $channel
    set cut [file join $case_dir cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel $head
    close $channel
} -body {
    failed [strip_check $cut strip_one] {cannot read}
} -result 1

test strip-2.4 {cell not in the layout} -body {
    failed [strip_check [case_gds strip_one] ebers_bitcell] {has no cell ebers_bitcell}
} -result 1

test strip-2.5 {no layout given} -body {
    lindex [strip_check] 0
} -result 1

removeDirectory strip_cases
cleanupTests
