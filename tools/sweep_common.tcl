# Bit-cell sweep helpers: configuration, runs and per-sample figures

proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

# Options as "-name value" pairs into the caller's variables, from a list of
# option and variable names. Exits 2 on an unknown option or a missing value.
proc parse_options {arguments names} {
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {[incr index] >= [llength $arguments]} {
            puts stderr "$::tool: $argument lacks its value\n$::usage"
            exit 2
        }
        if {![dict exists $names $argument]} {
            puts stderr "$::tool: unknown option $argument\n$::usage"
            exit 2
        }
        upvar 1 [dict get $names $argument] variable
        set variable [lindex $arguments $index]
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Configuration
# The bit cell comes from the run folder, the margin benches from the
# project, and any further benches are decks in the same folder.
proc write_config {dir {benches {}}} {
    set text "include = \"signoff/ebers.limits.toml\"

\[\[cell\]\]
name = \"ebers_bitcell\"
schematic = \"$dir/ebers_bitcell.spice\"

\[\[bench\]\]
name = \"butterfly\"
deck = \"benches/butterfly.sp\"
post = \"tclsh tools/snm.tcl\"

\[\[bench\]\]
name = \"write_margin\"
deck = \"benches/write_margin.sp\"
"
    foreach bench $benches {
        append text "
\[\[bench\]\]
name = \"$bench\"
deck = \"$dir/$bench.sp\"
"
    }
    write_file $dir/sweep.toml $text
}

# Simulation
# Every run gets an empty folder of its own, so a folder can hold
# only the samples of the run that wrote it.
proc simulate {dir bench corner vdd temp sample_count out} {
    file delete -force $out
    set command [list signoff sim $dir/sweep.toml $bench --corner $corner \
        --at vdd=$vdd --at temp=$temp --samples $sample_count --out $out -j $::jobs]
    puts "  [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    file mkdir $out
    write_file $out.log "$output\n"
    if {$status} {
        fail "$bench at $corner, $vdd V, $temp C failed, see $out.log"
    }
}

# The one value of a figure printed in a log as "name = number"
proc figure {path name} {
    set found {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$path: [llength $found] values of $name, one expected"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$path: $name = $value is not a number"
    }
    return [expr {double($value)}]
}

# Run folders of one bench, by sample, each exactly once
proc run_folders {out bench sample_count} {
    set folders [glob -nocomplain -types d -directory $out/spec/$bench *]
    set by_sample [dict create]
    foreach folder $folders {
        if {$sample_count == 0} {
            dict set by_sample 0 $folder
            continue
        }
        if {![regexp {_sample_([0-9]+)$} $folder -> sample]} {
            fail "$folder: not a sample folder"
        }
        dict set by_sample [scan $sample %d] $folder
    }
    set expected [expr {max($sample_count, 1)}]
    if {[llength $folders] != $expected || [dict size $by_sample] != $expected} {
        fail "$out/spec/$bench: [llength $folders] run folders, $expected expected"
    }
    if {$sample_count > 0} {
        for {set sample 1} {$sample <= $sample_count} {incr sample} {
            if {![dict exists $by_sample $sample]} {
                fail "$out/spec/$bench: sample $sample is missing"
            }
        }
    }
    return [dict values $by_sample]
}

# Mean and sample sigma
proc spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($square / ($count - 1))}]]
}

# Mean and sigma of each named figure over the samples of one margin run
proc sample_figures {dir bench corner temp log names} {
    set out $dir/${bench}_${corner}_$temp
    simulate $dir $bench $corner $::margin_vdd $temp $::samples $out
    set values [dict create]
    foreach folder [run_folders $out $bench $::samples] {
        foreach name $names {
            dict lappend values $name [figure $folder/$log $name]
        }
    }
    set result [dict create]
    foreach name $names {
        lassign [spread [dict get $values $name]] mean sigma
        dict set result $name [list $mean $sigma]
    }
    return $result
}
