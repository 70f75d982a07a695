# One-strip check of a drawn bit cell in its GDS, with a one-line verdict

set usage "usage: tclsh tools/strip_check.tcl LAYOUT.gds ?CELL?"

# SKY130 GDS layers
set layers {
    diff  {65 20}
    tap   {65 44}
    poly  {66 20}
    licon {66 44}
    nwell {64 20}
}

proc finish {cell status text} {
    puts "strip check $cell: $status, $text"
    exit [expr {$status eq "pass" ? 0 : 1}]
}

# GDS reading

# Eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit fraction
proc gds_real {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set fraction [expr {$whole & 0x00FFFFFFFFFFFFFF}]
    set sign [expr {($first & 0x80) ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7F) - 64}]
    expr {$sign * $fraction / pow(2, 56) * pow(16, $exponent)}
}

# Returns a dict: units (um per database unit) and, for each structure, a list of
# elements {boundary layer datatype points} or {sref name x y reflect angle magnification}.
proc read_gds {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    if {$size < 4} {
        error "not a GDS file"
    }
    set offset 0
    set structures {}
    set units {}
    set name {}
    set element {}
    set seen_header 0
    set complete 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $offset + $length > $size} {
            error "broken record at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {!$seen_header} {
            if {$type != 0x00} {
                error "not a GDS file"
            }
            set seen_header 1
            continue
        }
        switch -- $type {
            3 {
                set units [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            5 {
                set name {}
            }
            6 {
                set name [string trimright $body "\0"]
                dict set structures $name {}
            }
            8 {
                set element [dict create kind boundary]
            }
            10 {
                set element [dict create kind sref reflect 0 angle 0.0 magnification 1.0]
            }
            9 - 11 - 12 - 45 {
                set kinds {9 path 11 aref 12 text 45 box}
                set element [dict create kind [dict get $kinds $type]]
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            14 {
                binary scan $body S layer_type
                dict set element datatype $layer_type
            }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            18 {
                dict set element sname [string trimright $body "\0"]
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element magnification [gds_real $body]
            }
            28 {
                dict set element angle [gds_real $body]
            }
            17 {
                if {$name ne ""} {
                    dict lappend structures $name $element
                }
                set element {}
            }
            4 {
                set complete 1
                break
            }
        }
    }
    if {!$complete} {
        error "the file ends before its ENDLIB record"
    }
    if {$units eq ""} {
        error "no UNITS record"
    }
    dict create units $units structures $structures
}

# Polygons of one layer in CELL, flattened, in database units
proc flatten {library cell layer datatype {transform {0 0 0 0}} {depth 0}} {
    if {$depth > 20} {
        error "cell hierarchy deeper than 20 levels"
    }
    set structures [dict get $library structures]
    if {![dict exists $structures $cell]} {
        error "no cell $cell"
    }
    lassign $transform dx dy reflect angle
    set polygons {}
    foreach element [dict get $structures $cell] {
        set kind [dict get $element kind]
        switch -- $kind {
            boundary - path - box {
                if {![dict exists $element layer] || [dict get $element layer] != $layer
                    || [dict get $element datatype] != $datatype} {
                    continue
                }
                if {$kind ne "boundary"} {
                    error "a $kind on layer $layer/$datatype in $cell, only boundaries are read"
                }
                set points {}
                foreach {x y} [dict get $element points] {
                    lappend points {*}[place $x $y $dx $dy $reflect $angle]
                }
                lappend polygons $points
            }
            sref {
                if {[dict get $element magnification] != 1.0} {
                    error "a magnified reference in $cell"
                }
                set child_angle [dict get $element angle]
                if {fmod($child_angle, 90.0) != 0.0} {
                    error "a reference turned by $child_angle degrees in $cell"
                }
                lassign [dict get $element points] x y
                lassign [place $x $y $dx $dy $reflect $angle] px py
                # The child's own reflection and turn come first, then this level's.
                set child_reflect [dict get $element reflect]
                set combined_reflect [expr {$child_reflect ^ $reflect}]
                set combined_angle [expr {$reflect ? $angle - $child_angle : $angle + $child_angle}]
                lappend polygons {*}[flatten $library [dict get $element sname] $layer $datatype \
                    [list $px $py $combined_reflect $combined_angle] [expr {$depth + 1}]]
            }
            aref {
                error "an array reference in $cell, which is not read"
            }
        }
    }
    return $polygons
}

# Reflect about x, turn by ANGLE, then shift
proc place {x y dx dy reflect angle} {
    if {$reflect} {
        set y [expr {-$y}]
    }
    switch -- [expr {int(round(fmod(fmod($angle, 360.0) + 360.0, 360.0)))}] {
        0 { }
        90 { lassign [list [expr {-$y}] $x] x y }
        180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
        270 { lassign [list $y [expr {-$x}]] x y }
    }
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# Geometry on a grid compressed to the polygons' own coordinates

proc inside {points x y} {
    set crossings 0
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $j}]]
        set y2 [lindex $points [expr {2 * $j + 1}]]
        if {($y1 > $y) != ($y2 > $y)} {
            set cross [expr {$x1 + ($y - $y1) * double($x2 - $x1) / ($y2 - $y1)}]
            if {$x < $cross} {
                incr crossings
            }
        }
    }
    expr {$crossings % 2}
}

# Marks in the array MAP every grid square inside each polygon, with the polygon's
# index as value.
proc rasterize {polygons xs ys map_name} {
    upvar 1 $map_name map
    set index 0
    foreach points $polygons {
        set px {}
        set py {}
        foreach {x y} $points {
            lappend px $x
            lappend py $y
        }
        set x_low [lsearch -exact -integer $xs [tcl::mathfunc::min {*}$px]]
        set x_high [lsearch -exact -integer $xs [tcl::mathfunc::max {*}$px]]
        set y_low [lsearch -exact -integer $ys [tcl::mathfunc::min {*}$py]]
        set y_high [lsearch -exact -integer $ys [tcl::mathfunc::max {*}$py]]
        for {set i $x_low} {$i < $x_high} {incr i} {
            set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            for {set j $y_low} {$j < $y_high} {incr j} {
                set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
                if {[inside $points $cx $cy]} {
                    set map($i,$j) $index
                }
            }
        }
        incr index
    }
}

# Labels each square of the array MAP by its 4-connected region; returns the count.
proc regions {map_name label_name} {
    upvar 1 $map_name map $label_name label
    set count 0
    foreach start [lsort [array names map]] {
        if {[info exists label($start)]} {
            continue
        }
        set label($start) $count
        set queue [list $start]
        while {[llength $queue]} {
            set queue [lassign $queue square]
            lassign [split $square ,] i j
            foreach next [list [expr {$i - 1}],$j [expr {$i + 1}],$j $i,[expr {$j - 1}] $i,[expr {$j + 1}]] {
                if {[info exists map($next)] && ![info exists label($next)]} {
                    set label($next) $count
                    lappend queue $next
                }
            }
        }
        incr count
    }
    return $count
}

# Check

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts $usage
    exit 1
}
set path [lindex $argv 0]
set cell [expr {[llength $argv] == 2 ? [lindex $argv 1] : "ebers_bitcell"}]

if {![file isfile $path]} {
    finish $cell FAIL "no layout $path"
}
if {[catch {read_gds $path} library]} {
    finish $cell FAIL "cannot read $path: $library"
}
if {![dict exists $library structures $cell]} {
    finish $cell FAIL "$path has no cell $cell"
}

set xs {}
set ys {}
foreach {name layer} $layers {
    if {[catch {flatten $library $cell {*}$layer} shapes]} {
        finish $cell FAIL "cannot read $path: $shapes"
    }
    set polygons($name) $shapes
    foreach points $shapes {
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
    }
}
set xs [lsort -integer -unique $xs]
set ys [lsort -integer -unique $ys]

foreach name {diff tap poly licon nwell} {
    array set $name {}
    rasterize $polygons($name) $xs $ys $name
}

# Gates: diffusion under poly, NMOS where no n-well covers them
set diff_regions [regions diff diff_region]
array set nmos_gate {}
foreach square [array names diff] {
    if {[info exists poly($square)] && ![info exists nwell($square)]} {
        set nmos_gate($square) 1
    }
}
set gate_count [regions nmos_gate gate_region]

set shapes_of_gates {}
foreach square [array names gate_region] {
    lappend shapes_of_gates $diff_region($square)
}
set shapes_of_gates [lsort -unique -integer $shapes_of_gates]

# A contact joining poly to diffusion or tap
set joining 0
for {set index 0} {$index < [llength $polygons(licon)]} {incr index} {
    set on_poly 0
    set on_active 0
    foreach square [array names licon] {
        if {$licon($square) != $index} {
            continue
        }
        if {[info exists poly($square)]} {
            set on_poly 1
        }
        if {[info exists diff($square)] || [info exists tap($square)]} {
            set on_active 1
        }
    }
    if {$on_poly && $on_active} {
        incr joining
    }
}

# The strip, clear of the n-well
set in_well 0
if {[llength $shapes_of_gates] == 1} {
    set strip [lindex $shapes_of_gates 0]
    foreach square [array names diff_region] {
        if {$diff_region($square) == $strip && [info exists nwell($square)]} {
            set in_well 1
            break
        }
    }
}

set problems {}
if {[llength $polygons(nwell)] == 0} {
    lappend problems "no n-well in the cell"
}
if {$gate_count < 4} {
    lappend problems "$gate_count NMOS gates found, a 6T cell has four"
}
if {[llength $shapes_of_gates] > 1} {
    lappend problems "the NMOS gates lie on [llength $shapes_of_gates] separate active shapes"
}
if {$in_well} {
    lappend problems "the NMOS active shape reaches into the n-well"
}
if {$joining > 0} {
    lappend problems "$joining contacts join poly to diffusion"
}

if {[llength $problems]} {
    finish $cell FAIL [join $problems "; "]
}
finish $cell pass "$gate_count NMOS gates on one active shape outside the n-well, no contact joins poly to diffusion"
