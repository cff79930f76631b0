#!/usr/bin/env tclsh
# Kit diode workarounds

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set folder [scratch_folder kit_diodes]
set settings [dict create bench [file join $root benches cpad.sp] corner tt temp 27 vdd 1.8 folder $folder]

# Run the pad capacitance bench with the workarounds aimed at its instance
puts "case: workarounds_found"
if {[catch {
    lassign [run_bench $settings found {}] code figures supply output
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "ngspice reported: $line"
    }
    figure $figures cpad_p_ff
} message]} {
    report workarounds_found $message
} else {
    report workarounds_found ""
}

# Aim them at an instance that is not there, which must be an ngspice error
puts "case: workarounds_missed"
if {[catch {
    dict set settings replace [list "set duts = ( xdut )" "set duts = ( xmissing )"]
    lassign [run_bench $settings missed {}] code figures supply output
    if {![regexp -line {^Error: no such device or model name xmissing\.\S+} $output line]} {
        error "no ngspice error for the missing instance"
    }
    puts "  $line"
} message]} {
    report workarounds_missed $message
} else {
    report workarounds_missed ""
}

file delete -force $folder
exit [expr {$failures > 0}]
