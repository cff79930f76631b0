#!/usr/bin/env tclsh
# Simulated core netlist

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

# Run the naming script and return its exit code and the netlist it wrote
proc name_diodes {extracted output {circuits circuits}} {
    set code 0
    if {[catch {exec tclsh scripts/core_netlist.tcl $circuits $extracted $output 2>@1} message options]} {
        set code 1
        puts "  [lindex [regexp -inline -line {^.*error:.*$} $message] 0]"
    }
    set text ""
    if {$code == 0} {
        set handle [open $output]
        set text [read $handle]
        close $handle
    }
    return [list $code $text]
}

# Read every kit diode of a netlist as name -> parameters
proc kit_diodes {text} {
    set diodes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(X\S+) .*sky130_fd_pr__diode_\S+(.*)$} $line -> name parameters]} {
            dict set diodes $name [string trim $parameters]
        }
    }
    return $diodes
}

set folder [scratch_folder core_netlist]

# Give the script the schematic with round well areas, 0.12 fF/um2 of Magic's well capacitance
set circuits [file join $folder circuits]
file mkdir $circuits
foreach file [glob circuits/*.spice] {
    file copy $file $circuits
}
file copy -force tests/cases/esd_wells_round.spice [file join $circuits esd_wells.spice]

# Give D1 a spreading resistance of its own, 0.6 ohm at 21.25 um2
set network [file join $circuits esd_network.spice]
set handle [open $network]
set text [read $handle]
close $handle
if {[regsub -line {^(XD1 .*\mrs_int=)\S+} $text {\112.75} text] != 1} {
    error "no XD1 with rs_int in esd_network.spice"
}
set handle [open $network w]
puts -nonewline $handle $text
close $handle

# Find the netlist that the whole-circuit configuration simulates
puts "case: simulated_core_rs_int"
if {[catch {
    set handle [open signoff/despadrx.toml]
    set configuration [read $handle]
    close $handle
    if {![regexp -line {^extracted = "([^"]+)"} $configuration -> simulated]} {
        error "signoff/despadrx.toml names no extracted netlist"
    }
    puts "  reading $simulated"
    if {![file isfile $simulated]} {
        error "$simulated is missing; make extracted writes it"
    }
    set handle [open $simulated]
    set diodes [kit_diodes [read $handle]]
    close $handle
    if {[dict size $diodes] == 0} {
        error "no kit diode in $simulated"
    }
    set handle [open circuits/esd_network.spice]
    set spreading [dict create]
    foreach {line name value} [regexp -all -line -inline {^(X\S+) .*\mrs_int=(\S+)} [read $handle]] {
        dict set spreading $name $value
    }
    close $handle
    dict for {name parameters} $diodes {
        if {![regexp {^X\w+\.(X\w+)$} $name -> child]} {
            error "$name has no schematic name"
        }
        if {![dict exists $spreading $child]} {
            error "esd_network gives $child no rs_int"
        }
        if {![regexp {(^|\s)rs_int=(\S+)(\s|$)} $parameters -> {} value] || $value ne [dict get $spreading $child]} {
            error "$name lacks the schematic's rs_int=[dict get $spreading $child]: $parameters"
        }
    }
    puts "  [dict size $diodes] kit diodes, each with its schematic name and rs_int"
} message]} {
    report simulated_core_rs_int $message
} else {
    report simulated_core_rs_int ""
}

# Merge split fingers and name every diode of a known extraction
puts "case: known_extraction"
if {[catch {
    lassign [name_diodes tests/cases/core_extracted.spice [file join $folder known.spice] $circuits] code text
    if {$code != 0} {
        error "the script refused a good extraction"
    }
    set diodes [kit_diodes $text]
    expect_value diode_count [dict size $diodes] 12 0
    set d1 [dict get $diodes Xesdp.XD1]
    regexp {area=(\S+)} $d1 -> area
    regexp {perim=(\S+)} $d1 -> perim
    expect_value xesdp_xd1_area $area 21.25 0.001
    expect_value xesdp_xd1_perim $perim 90 0.001
    if {![regexp -line {^Xesdp\.XD1 PADP MUPP sky130_fd_pr__diode_pw2nd_05v5 } $text]} {
        error "Xesdp.XD1 is not from PADP to MUPP"
    }
    if {![regexp -line {^Xesdn\.XDsec_up INN VDD_SEC sky130_fd_pr__diode_pd2nw_05v5 } $text]} {
        error "Xesdn.XDsec_up is missing or turned round"
    }
    if {![regexp -line {^X13 DRAINP INP TAIL VSS } $text] || ![regexp -line {^Cw0 PADP VSS 1e-15$} $text]
            || ![regexp -line {^X14 MUPP \S+ VSS_SEC sky130_fd_pr__res_high_po_0p35 l=14$} $text]} {
        error "a line that is no kit diode was not passed through"
    }
    if {![regexp -line {^Xesdp\.XD1 .* rs_int=(\S+)$} $text -> rs_int] || $rs_int ne "12.75"} {
        error "Xesdp.XD1 did not take the schematic's rs_int"
    }
} message]} {
    report known_extraction $message
} else {
    report known_extraction ""
}

# Take Magic's well capacitance out of the right capacitors and keep the rest
puts "case: well_capacitance"
if {[catch {
    lassign [name_diodes tests/cases/core_extracted.spice [file join $folder wells.spice] $circuits] code text
    if {$code != 0} {
        error "the script refused a good extraction"
    }
    set capacitors [dict create]
    foreach {line name value} [regexp -all -line -inline {^(C\w+) \S+ \S+ (\S+)$} $text] {
        dict set capacitors $name $value
    }
    foreach {name expected} {Cw0 1 Cw1 6 Cw2 14 Cw3 3 Cw4 6 Cw5 14 Cw6 3 Cw7 8 Cw8 1 Cw9 13 Cw10 3} {
        if {![dict exists $capacitors $name]} {
            error "capacitor $name is gone"
        }
        expect_value ${name}_fF [expr {[dict get $capacitors $name] * 1e15}] $expected 1e-4
    }
    expect_value capacitor_count [dict size $capacitors] 11 0
} message]} {
    report well_capacitance $message
} else {
    report well_capacitance ""
}

# Refuse extractions that do not fit the schematic, and missing or garbled files
set handle [open tests/cases/core_extracted.spice]
set good [read $handle]
close $handle
foreach {case text} [list \
        turned_diode [string map {"X6 INP VDD_SEC" "X6 VDD_SEC INP"} $good] \
        crossed_rail [string map {"X1 MUPP VDD_ESDP" "X1 MUPP VDD_ESDN"} $good] \
        missing_diode [regsub -line {^X12 .*$} $good ""] \
        garbled_diode [string map {"perim=10 area=5.25\nX7" "perim=ten area=5.25\nX7"} $good] \
        two_subcircuits "$good\n.subckt other A B\n.ends other\n" \
        small_well_capacitor [string map {"Cw1 MUPP VSS 30e-15" "Cw1 MUPP VSS 10e-15"} $good] \
        missing_well_capacitor [regsub -line {^Cw7 .*$} $good ""] \
        missing_file ""] {
    puts "case: $case"
    set path [file join $folder $case.spice]
    if {$case ne "missing_file"} {
        if {$text eq $good} {
            error "case $case did not change the extraction"
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    lassign [name_diodes $path [file join $folder $case.out.spice] $circuits] code text
    report $case [expr {$code != 0 ? "" : "the script accepted it"}]
}

file delete -force $folder
exit [expr {$failures > 0}]
