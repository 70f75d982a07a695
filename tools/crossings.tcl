# Shortest bench of each block, once, at the supply and temperature crossings

set usage "usage: tclsh tools/crossings.tcl ?-benches NAME,NAME? ?-build DIR? ?-csv DIR?"

set build_dir build/crossings
set csv_dir doc/sweeps
set only {}

set tool crossings
source [file join [file dirname [info script]] sweep_common.tcl]
parse_options $argv {-benches only -build build_dir -csv csv_dir}
set only [split $only ,]

# Two runs at once, one ngspice each. A macro run takes about 3 GB.
set jobs 2

# Crossings as corner, supply, temperature and the macro's lv_mode there
# Slow devices are cold and fast ones hot. The passive corners pair high
# res and cap with fast devices and low ones with slow devices, and run
# at the floor of each mode, 1.62 V and 1.45 V.
set crossings {
    {ss         1.45 -40 1}
    {ss         1.98 -40 0}
    {ff         1.45 85  1}
    {ff         1.62 85  0}
    {ff_rc_high 1.62 85  0}
    {ff_rc_high 1.45 85  1}
    {ss_rc_low  1.62 -40 0}
    {ss_rc_low  1.45 -40 1}
}

# Benches, and whether the bench takes lv_mode from the crossing
# The replica bench runs both modes itself.
set benches {
    butterfly       0
    write_margin    0
    sense_offset    0
    replica_stretch 0
    read            1
}
if {[llength $only] > 0} {
    foreach name $only {
        if {![dict exists $benches $name]} {
            fail "unknown bench $name"
        }
    }
    set benches [dict filter $benches script {name mode} {expr {$name in $only}}]
}

# Configuration
set config $build_dir/crossings.toml
file mkdir $build_dir
write_file $config {include = "signoff/ebers.toml"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
}

# Rows of the configuration, each as its figure and lv_mode
# Only the keys needed here are read. Every row must name its figure.
proc read_rows {path rows} {
    set name ""
    set block ""
    set line_number 0
    foreach line [split [read_text $path] "\n"] {
        incr line_number
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set rows [read_rows $included $rows]
        } elseif {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> block]} {
            set name ""
        } elseif {$block eq "spec" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set rows $name figure ""
            dict set rows $name lv_mode ""
        } elseif {$block eq "spec" && [regexp {^figure\s*=\s*"([^"]+)"} $line -> figure]} {
            if {$name eq ""} {
                fail "$path:$line_number: figure before the row's name"
            }
            dict set rows $name figure $figure
        } elseif {$block eq "spec" && [regexp {^at\s*=} $line]} {
            if {$name eq ""} {
                fail "$path:$line_number: at before the row's name"
            }
            if {![regexp {\}\s*$} $line]} {
                fail "$path:$line_number: at runs over more than one line"
            }
            if {[regexp {lv_mode\s*=\s*([01])\M} $line -> mode]} {
                dict set rows $name lv_mode $mode
            } elseif {[regexp {lv_mode} $line]} {
                fail "$path:$line_number: lv_mode takes more than one value"
            }
        }
    }
    return $rows
}
set rows [read_rows $config [dict create]]
dict for {name row} $rows {
    if {[dict get $row figure] eq ""} {
        fail "row $name has no figure"
    }
}

# Runs
set runs {}
foreach crossing $crossings {
    lassign $crossing corner vdd temp crossing_mode
    dict for {bench takes_mode} $benches {
        set out $build_dir/${bench}_${corner}_${vdd}_$temp
        set command [list signoff sim $config $bench --corner $corner --samples 0 \
            --at vdd=$vdd --at temp=$temp]
        set mode ""
        if {$takes_mode} {
            set mode $crossing_mode
            append out _lv$mode
            lappend command --at lv_mode=$mode
        }
        lappend command --out $out -j $jobs
        lappend runs [dict create bench $bench corner $corner vdd $vdd temp $temp \
            mode $mode out $out command $command]
    }
}

# The macro runs go last, so the short ones report first.
set runs [concat \
    [lmap run $runs {expr {[dict get $run bench] ne "read" ? $run : [continue]}}] \
    [lmap run $runs {expr {[dict get $run bench] eq "read" ? $run : [continue]}}]]

proc start {index} {
    set run [lindex $::runs $index]
    file delete -force [dict get $run out]
    puts "  [join [dict get $run command]]"
    set channel [open "|[dict get $run command] 2>@1" r]
    fconfigure $channel -blocking 0
    set ::output($index) ""
    fileevent $channel readable [list collect $index $channel]
    incr ::running
}

proc collect {index channel} {
    append ::output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $message"}]
    }
    set ::status($index) $status
    set run [lindex $::runs $index]
    file mkdir [dict get $run out]
    write_file [dict get $run out].log $::output($index)
    puts "  [dict get $run bench] at [dict get $run corner], [dict get $run vdd] V,\
        [dict get $run temp] C: exit $status"
    incr ::running -1
    incr ::finished
}

set running 0
set finished 0
set next 0
while {$finished < [llength $runs]} {
    while {$running < $jobs && $next < [llength $runs]} {
        start $next
        incr next
    }
    vwait finished
}

# Figures and verdicts
# signoff sim exits 1 when a row is missed, so a run counts as sound when
# it exits 0, or 1 with a missed row, and its one run folder holds every
# figure that has a row. A row that signoff judges is recorded as it
# prints it. Rows on lv_mode in the other mode are kept apart, since
# signoff judges every row of a figure at every run.
proc field {text} {
    if {[regexp {[,"\n]} $text]} {
        return "\"[string map {\" \"\" \n { }} $text]\""
    }
    return $text
}

# Every "name = number" of the run's own logs
proc printed_figures {out bench} {
    set folders [glob -nocomplain -types d -directory $out/spec/$bench *]
    if {[llength $folders] != 1} {
        return [list {} "[llength $folders] run folders, one expected"]
    }
    set folder [lindex $folders 0]
    set values [dict create]
    foreach log {run.log post.log} {
        if {![file exists $folder/$log]} {
            continue
        }
        foreach line [split [read_text $folder/$log] "\n"] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict lappend values $name $value
            }
        }
    }
    if {[dict size $values] == 0} {
        return [list {} "no figures printed"]
    }
    return [list $values ""]
}

set failures 0
set lines [list "# made by [expr {[llength $argv] > 0 ? "tclsh tools/crossings.tcl [join $argv]" : "make crossings"}]" \
    [join {bench corner vdd_v temp_c lv_mode run figures met missed missed_other_mode unjudged} ,]]
for {set index 0} {$index < [llength $runs]} {incr index} {
    set run [lindex $runs $index]
    set bench [dict get $run bench]
    set mode [dict get $run mode]
    set problems {}

    set verdicts [dict create]
    foreach line [split $output($index) "\n"] {
        if {[regexp {^row ([A-Za-z0-9_]+), (met|missed) on the [a-z]+: (.*) at \S+ .*$} $line -> row verdict text]} {
            dict set verdicts $row [list $verdict $text]
        } elseif {[regexp {^row ([A-Za-z0-9_]+), ([^:]+):} $line -> row verdict]} {
            dict set verdicts $row [list $verdict ""]
        } elseif {[regexp {^row } $line]} {
            lappend problems "unread row line: [string trim $line]"
        }
    }
    set any_missed [expr {[llength [lmap {row entry} $verdicts {
        expr {[lindex $entry 0] eq "missed" ? $row : [continue]}
    }]] > 0}]
    if {$status($index) ne "0" && !($status($index) eq "1" && $any_missed)} {
        lappend problems "exit $status($index)"
    }
    lassign [printed_figures [dict get $run out] $bench] printed problem
    if {$problem ne ""} {
        lappend problems $problem
    }

    set figures {}
    set met {}
    set missed {}
    set other {}
    set unjudged {}
    dict for {row details} $rows {
        lassign [split [dict get $details figure] .] figure_bench figure
        if {$figure_bench ne $bench} {
            continue
        }
        if {![dict exists $printed $figure]} {
            lappend problems "$figure not printed"
            continue
        }
        set values [lmap value [lsort -real [dict get $printed $figure]] {format %.6g $value}]
        if {[llength $values] == 1} {
            set entry "$figure=[lindex $values 0]"
        } else {
            set entry "$figure=[lindex $values 0]..[lindex $values end] ([llength $values] values)"
        }
        if {$entry ni $figures} {
            lappend figures $entry
        }
        if {![dict exists $verdicts $row]} {
            lappend unjudged $row
            continue
        }
        lassign [dict get $verdicts $row] verdict text
        set row_mode [dict get $details lv_mode]
        if {$verdict eq "met"} {
            lappend met $row
        } elseif {$verdict eq "missed" && ($mode eq "" || $row_mode eq "" || $row_mode == $mode)} {
            lappend missed "$row $text"
        } elseif {$verdict eq "missed"} {
            lappend other "$row $text"
        } else {
            lappend problems "row $row: $verdict"
        }
    }
    dict for {row details} $verdicts {
        if {![dict exists $rows $row]} {
            lappend problems "row $row is not in the configuration"
        }
    }

    set problems [lsort -unique $problems]
    if {[llength $problems] > 0} {
        incr failures
        set state "failed: [join $problems {; }]"
        puts stderr "crossings: $bench at [dict get $run corner], [dict get $run vdd] V,\
            [dict get $run temp] C: [join $problems {; }], see [dict get $run out].log"
    } else {
        set state ok
    }
    lappend lines [join [lmap value [list $bench [dict get $run corner] [dict get $run vdd] \
        [dict get $run temp] $mode $state [join $figures "; "] [join $met "; "] \
        [join $missed "; "] [join $other "; "] [join $unjudged "; "]] {field $value}] ,]
}

file mkdir $csv_dir
write_file $csv_dir/crossings.csv "[join $lines \n]\n"
puts [join $lines \n]
if {$failures > 0} {
    fail "$failures of [llength $runs] runs failed"
}
