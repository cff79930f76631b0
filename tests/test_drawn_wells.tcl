#!/usr/bin/env tclsh
# Drawn wells against esd_wells

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set tolerance 0.02

# Run the GDS measurement and return its lines, or raise its error
proc measure {gds} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    if {[catch {exec $env(PYTHON_EXE) scripts/drawn_wells.py $gds 2>@1} output]} {
        error "drawn_wells failed: $output"
    }
    set drawn [dict create pwell {} dnwell {} poly_resistor {} high_poly_resistor {}]
    foreach line [split $output "\n"] {
        if {[regexp {^(pwell|dnwell|poly_resistor|high_poly_resistor) (\S+) (\S+)$} $line -> kind first second]} {
            dict lappend drawn $kind [list $first $second]
        } elseif {![regexp {^drawn_wells: } $line]} {
            error "unparsed line from drawn_wells: $line"
        }
    }
    return $drawn
}

# Read the well diodes and poly estimates of an esd_wells file
proc schematic_wells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set wells [dict create pwell {} dnwell {} poly_resistor {}]
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp {^X\S+ .*diode_pw2dn area=(\S+) perim=(\S+)} $line -> area perim]} {
            dict lappend wells pwell [list $area $perim]
        } elseif {[regexp {^X\S+ .*diode_ps2dn area=(\S+) perim=(\S+)} $line -> area perim]} {
            dict lappend wells dnwell [list $area $perim]
        } elseif {[regexp {^X\S+ .*cap_p2ps w=(\S+) l=(\S+)} $line -> width length]} {
            dict lappend wells poly_resistor [list $width $length]
        }
    }
    foreach kind {pwell dnwell poly_resistor} {
        if {[llength [dict get $wells $kind]] == 0} {
            error "no $kind line in $path"
        }
    }
    return $wells
}

proc near {a b} {
    global tolerance
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# Compare the schematic's wells with the drawn ones of every pad network
proc compare {wells drawn networks} {
    set problems {}

    # Every stack p-well is drawn alike, so each pw2dn line must fit every drawn one
    foreach line [dict get $wells pwell] {
        foreach well [dict get $drawn pwell] {
            if {![near [lindex $line 0] [lindex $well 0]] || ![near [lindex $line 1] [lindex $well 1]]} {
                lappend problems "p-well $line against drawn $well"
            }
        }
    }

    # Match the deep n-wells one to one, largest first
    set expected {}
    for {set i 0} {$i < $networks} {incr i} {
        lappend expected {*}[dict get $wells dnwell]
    }
    set expected [lsort -real -decreasing -index 0 $expected]
    set found [lsort -real -decreasing -index 0 [dict get $drawn dnwell]]
    if {[llength $expected] != [llength $found]} {
        lappend problems "[llength $found] deep n-wells drawn, [llength $expected] in the schematic"
    } else {
        foreach line $expected well $found {
            if {![near [lindex $line 0] [lindex $well 0]] || ![near [lindex $line 1] [lindex $well 1]]} {
                lappend problems "deep n-well $line against drawn $well"
            }
        }
    }

    # Compare the resistor's total poly length and its width
    set length 0.0
    foreach line [dict get $wells poly_resistor] {
        set length [expr {$length + [lindex $line 1]}]
        set width [lindex $line 0]
    }
    set drawn_length 0.0
    foreach body [dict get $drawn poly_resistor] {
        set drawn_length [expr {$drawn_length + [lindex $body 1]}]
        if {![near $width [lindex $body 0]]} {
            lappend problems "poly width $width against drawn [lindex $body 0]"
        }
    }
    if {![near [expr {$length * $networks}] $drawn_length]} {
        lappend problems "poly length [expr {$length * $networks}] against drawn $drawn_length"
    }
    return $problems
}

set folder [scratch_folder drawn_wells]

# Measure a layout of known wells
puts "case: known_wells"
if {[catch {
    set gds [file join $folder wells_case.gds]
    exec $env(PYTHON_EXE) tests/cases/wells_layout.py $gds
    set drawn [measure $gds]
    set pwells [lsort -real -index 0 [dict get $drawn pwell]]
    expect_value pwell_small_area [lindex $pwells 0 0] 48 0.01
    expect_value pwell_small_perim [lindex $pwells 0 1] 28 0.01
    expect_value pwell_large_area [lindex $pwells 1 0] 56 0.01
    expect_value pwell_large_perim [lindex $pwells 1 1] 30 0.01
    expect_value dnwell_area [lindex [dict get $drawn dnwell] 0 0] 240 0.01
    expect_value dnwell_perim [lindex [dict get $drawn dnwell] 0 1] 64 0.01
    expect_value poly_length [lindex [dict get $drawn poly_resistor] 0 1] 20 0.01
    expect_value high_poly_width [lindex [dict get $drawn high_poly_resistor] 0 0] 0.35 0.01
    expect_value high_poly_length [lindex [dict get $drawn high_poly_resistor] 0 1] 14 0.01
    if {[llength $pwells] != 2} {
        error "[llength $pwells] p-wells found, 2 drawn"
    }
    foreach kind {poly_resistor high_poly_resistor} {
        if {[llength [dict get $drawn $kind]] != 1} {
            error "[llength [dict get $drawn $kind]] bodies of $kind found, 1 drawn"
        }
    }
} message]} {
    report known_wells $message
} else {
    report known_wells ""
}

# Refuse a missing and a garbled GDS
foreach case {missing_gds garbled_gds} {
    puts "case: $case"
    set gds [bad_gds $folder $case]
    if {[catch {measure $gds} message]} {
        puts "  refused: [lindex [regexp -inline -line {^.*error:.*$} $message] 0]"
        report $case ""
    } else {
        report $case "a measurement came back"
    }
}

# Hold the schematic wells to the drawn core
set core_gds build/layout/core.gds
set handle [open circuits/core.spice]
set networks [regexp -all -line {^X\S+ .* esd_network\s*$} [read $handle]]
close $handle
puts "case: core_wells ($networks pad networks in the core)"
if {[catch {
    set drawn [measure $core_gds]
    set problems [compare [schematic_wells circuits/esd_wells.spice] $drawn $networks]
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    puts "  [llength [dict get $drawn pwell]] p-wells, [llength [dict get $drawn dnwell]] deep n-wells and [llength [dict get $drawn poly_resistor]] resistor bodies agree within 2 %"
    puts "  [llength [dict get $drawn high_poly_resistor]] res_high_po bodies left out, whose kit model carries their capacitance"
} message]} {
    report core_wells $message
} else {
    report core_wells ""
}

# Catch a schematic well written 2.5 % smaller than drawn
puts "case: undersized_well"
if {[catch {
    set problems [compare [schematic_wells tests/cases/esd_wells_undersized.spice] [measure $core_gds] $networks]
} message]} {
    report undersized_well $message
} elseif {[llength $problems] == 0} {
    report undersized_well "the undersized p-well passed"
} else {
    puts "  caught: [lindex $problems 0]"
    report undersized_well ""
}

file delete -force $folder
exit [expr {$failures > 0}]
