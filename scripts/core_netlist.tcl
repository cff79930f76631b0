# Core netlist for simulation

# The extraction names devices X0, X1 and so on and drops rs_int from the kit diodes. This
# script merges each diode's parallel fingers, gives it its schematic name (Xesdp.XD1, which
# ngspice expands to the same path as the schematic's Xesdp/XD1) and the schematic's rs_int,
# the spreading resistance that no extraction sees.
# Magic also gives each deep n-well a linear capacitance to the substrate and each isolated
# p-well one to its deep n-well, while esd_wells models the same junctions beside the core.
# Those linear parts are taken out of the extracted capacitors, and every other line passes
# unchanged.

proc fail {message} {
    puts stderr "core_netlist: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "core_netlist: $message"
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/core_netlist.tcl SCHEMATIC_FOLDER EXTRACTED OUTPUT"
}
lassign $argv folder extracted output

# Read a SPICE file as logical lines, joining continuations and dropping comments
proc read_lines {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Collect the subcircuits of a file as name -> {ports body}
proc read_subckts {path} {
    set subckts [dict create]
    set name ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                fail ".ends without .subckt in $path"
            }
            dict set subckts $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    if {$name ne ""} {
        fail "subcircuit $name in $path has no .ends"
    }
    return $subckts
}

# Split an instance line into its nodes, cell and parameters
proc split_instance {words} {
    set nodes {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    set cell [lindex $nodes end]
    return [list [lrange $nodes 0 end-1] $cell $parameters]
}

# List the kit diodes that the schematic of core holds, keyed by kind and nodes
set schematic [dict create]
foreach file [glob -nocomplain -directory $folder *.spice] {
    set schematic [dict merge $schematic [read_subckts $file]]
}
if {![dict exists $schematic core]} {
    fail "no subcircuit core under $folder"
}
set wanted [dict create]
lassign [dict get $schematic core] core_ports core_body
foreach words $core_body {
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
        continue
    }
    lassign [split_instance $words] nodes cell parameters
    if {![dict exists $schematic $cell]} {
        continue
    }
    lassign [dict get $schematic $cell] ports body
    foreach port $ports node $nodes {
        set map($port) $node
    }
    foreach child $body {
        lassign [split_instance $child] child_nodes kind child_parameters
        if {![string match sky130_fd_pr__diode_* $kind]} {
            continue
        }
        set key [string tolower [list $kind {*}[lmap node $child_nodes {set map($node)}]]]
        if {[dict exists $wanted $key]} {
            fail "two schematic diodes share the nodes $key"
        }
        if {![dict exists $child_parameters rs_int]} {
            fail "schematic diode [lindex $words 0].[lindex $child 0] has no rs_int"
        }
        dict set wanted $key [list "[lindex $words 0].[lindex $child 0]" \
            [dict get $child_parameters area] [dict get $child_parameters perim] \
            [dict get $child_parameters rs_int]]
    }
    array unset map
}
progress "schematic core holds [dict size $wanted] kit diodes"

# Read one capacitance coefficient of Magic's sky130A tech file, in fF/um2
proc tech_coefficient {pattern} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {![file isfile $path]} {
        fail "no Magic tech file $path"
    }
    set handle [open $path]
    set values [lsort -unique [lmap {line value} [regexp -all -line -inline "^\\s*$pattern\\s+(\\S+)\\s*$" [read $handle]] {set value}]]
    close $handle
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        fail "Magic's tech file gives '$pattern' as '$values', not one number"
    }
    return [expr {[lindex $values 0] * 1e-3}]
}

# Map each esd_wells node to the core port that it lands on, following plain resistors
proc well_ports {schematic} {
    lassign [dict get $schematic despadrx] top_ports top_body
    lassign [dict get $schematic core] core_ports core_body
    set core_nets {}
    set wells {}
    foreach words $top_body {
        lassign [split_instance $words] nodes cell parameters
        if {$cell eq "core"} {
            foreach node $nodes port $core_ports {
                dict set core_nets $node $port
            }
        } elseif {$cell eq "esd_wells"} {
            lappend wells $nodes
        }
    }
    if {[dict size $core_nets] == 0 || [llength $wells] == 0} {
        fail "the top level instances no core or no esd_wells"
    }
    lassign [dict get $schematic esd_wells] ports body
    set mapped {}
    foreach nodes $wells {
        set map [dict create]
        foreach port $ports node $nodes {
            if {[dict exists $core_nets $node]} {
                dict set map $port [dict get $core_nets $node]
            }
        }
        foreach words $body {
            if {[string toupper [string index [lindex $words 0] 0]] eq "R"} {
                lassign [lrange $words 1 2] first second
                foreach {inner outer} [list $first $second $second $first] {
                    if {[dict exists $map $outer] && ![dict exists $map $inner]} {
                        dict set map $inner [dict get $map $outer]
                    }
                }
            }
        }
        lappend mapped $map
    }
    return $mapped
}

# Work out Magic's linear capacitance for every junction that esd_wells models
# Magic hangs every deep n-well's area capacitance on the core's substrate, the port VSS.
proc well_capacitance {schematic} {
    set areacap [tech_coefficient {defaultareacap\s+dnwell\s+dwell}]
    set overlap [tech_coefficient {defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell}]
    lassign [dict get $schematic esd_wells] ports body
    set doubles [dict create]
    foreach map [well_ports $schematic] {
        foreach words $body {
            lassign [split_instance $words] nodes kind parameters
            if {[string match *parasitic__diode_ps2dn $kind]} {
                set pair [list [dict get $map [lindex $nodes 1]] VSS]
                set coefficient $areacap
            } elseif {[string match *parasitic__diode_pw2dn $kind]} {
                set pair [lmap node $nodes {dict get $map $node}]
                set coefficient $overlap
            } else {
                continue
            }
            set pair [lsort $pair]
            if {![dict exists $doubles $pair]} {
                dict set doubles $pair 0.0
            }
            dict set doubles $pair [expr {[dict get $doubles $pair] \
                + $coefficient * [dict get $parameters area] * 1e-15}]
        }
    }
    return $doubles
}

# Take the doubly counted capacitance out of each capacitor between the same two nets
proc drop_well_capacitance {lines doubles} {
    set kept {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "C" || [llength $words] != 4} {
            lappend kept $line
            continue
        }
        set pair [lsort [lrange $words 1 2]]
        set value [lindex $words 3]
        if {![dict exists $doubles $pair]} {
            lappend kept $line
            continue
        }
        set double [dict get $doubles $pair]
        dict unset doubles $pair
        if {![string is double -strict $value] || $value < $double} {
            fail "capacitor $line holds less than the [format %.4g $double] F of well capacitance taken out"
        }
        progress [format "%s to %s: %.2f fF of well capacitance taken out of %.2f fF" \
            {*}$pair [expr {$double * 1e15}] [expr {$value * 1e15}]]
        set rest [expr {$value - $double}]
        if {$rest > 0} {
            lappend kept [format "%s %s %s %.6g" {*}[lrange $words 0 2] $rest]
        }
    }
    if {[dict size $doubles] > 0} {
        fail "no extracted capacitor between [join [dict keys $doubles] {, }]"
    }
    return $kept
}

# Merge the extracted diodes by kind and nodes
set found [dict create]
set others {}
set header {}
foreach line [read_lines $extracted] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" || $first eq ".ends"} {
        lappend header $line
        continue
    }
    lassign [split_instance $words] nodes cell parameters
    if {![string match sky130_fd_pr__diode_* $cell]} {
        lappend others $line
        continue
    }
    foreach size {area perim} {
        if {![dict exists $parameters $size] || ![string is double -strict [dict get $parameters $size]]} {
            fail "extracted diode [lindex $words 0] has no numeric $size: $line"
        }
    }
    set key [string tolower [list $cell {*}$nodes]]
    if {![dict exists $wanted $key]} {
        fail "extracted diode [lindex $words 0] ($key) has no schematic counterpart"
    }
    dict update found $key sizes {
        if {![info exists sizes]} {
            set sizes [list 0.0 0.0 0 $nodes]
        }
        lassign $sizes area perim count
        set sizes [list [expr {$area + [dict get $parameters area]}] \
            [expr {$perim + [dict get $parameters perim]}] [incr count] [lindex $sizes 3]]
    }
}
if {[llength $header] != 2} {
    fail "$extracted holds [llength $header] .subckt and .ends lines, not one subcircuit"
}

# Write the netlist with one named diode for each schematic diode
set lines [list "* core, extracted by Magic, kit diodes named and merged by scripts/core_netlist.tcl" \
    "* Generated from $extracted. Do not edit." [lindex $header 0]]
dict for {key expected} $wanted {
    lassign $expected name area perim rs_int
    if {![dict exists $found $key]} {
        fail "schematic diode $name ($key) is missing from the extraction"
    }
    lassign [dict get $found $key] drawn_area drawn_perim count nodes
    progress [format "%s: %d pieces, area %.4g (schematic %s), perimeter %.4g (schematic %s)" \
        $name $count $drawn_area $area $drawn_perim $perim]
    lappend lines [format "%s %s %s area=%.6g perim=%.6g rs_int=%s" $name \
        [join $nodes] [lindex $key 0] $drawn_area $drawn_perim $rs_int]
}
lappend lines {*}[drop_well_capacitance $others [well_capacitance $schematic]] [lindex $header 1]

set handle [open $output w]
puts $handle [join $lines "\n"]
close $handle
progress "wrote $output with [dict size $wanted] diodes and [llength $others] other lines"
