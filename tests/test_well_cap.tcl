#!/usr/bin/env tclsh
# Isolated-well capacitance against the hand value

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Kit figures at tt for the isolated p-well to deep n-well junction, from the
# SKY130 model library (parasitic_diode_pw2dn model card, tt parameter set).
set cj_ff_per_um2 0.3824
set cjsw_ff_per_um 0.3743

# Work the hand value for the 10 x 10 um well of the cases
set area_um2 100.0
set perim_um 40.0
set hand_ff [expr {$cj_ff_per_um2 * $area_um2 + $cjsw_ff_per_um * $perim_um}]
set tolerance 0.10
puts "hand value [format %.2f $hand_ff] fF, tolerance [expr {int($tolerance * 100)}] %"

set failed 0

# Run one case deck and return its capacitance in fF, or an error
proc simulate {name} {
    global root env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set source [file join $root tests cases $name.sp]
    set handle [open $source]
    set text [read $handle]
    close $handle
    set text [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]

    set handle [file tempfile path well_cap.sp]
    puts -nonewline $handle $text
    close $handle

    set status [catch {exec ngspice -b $path 2>@1} output]
    file delete $path
    if {![regexp -line {^well_cap_ff = (\S+)$} $output -> value]} {
        error "no well_cap_ff line in the ngspice output"
    }
    if {![string is double -strict $value]} {
        error "well_cap_ff is not a number: $value"
    }
    return $value
}

# Report one case, expecting the check to pass or to reject
proc check {name expect} {
    global hand_ff tolerance failed
    puts "running $name"
    if {[catch {simulate $name} value]} {
        puts "not ok $name: $value"
        incr failed
        return
    }
    set error [expr {($value - $hand_ff) / $hand_ff}]
    set within [expr {abs($error) <= $tolerance}]
    set summary "[format %.4g $value] fF, [format %+.1f [expr {$error * 100}]] % from the hand value"
    if {$expect eq "reject"} {
        append summary [expr {$within ? ", inside the band" : ", outside the band as expected"}]
    }
    if {($expect eq "pass") == $within} {
        puts "ok $name: $summary"
    } else {
        puts "not ok $name: $summary"
        incr failed
    }
}

# Check the units used in the project's well diodes
check well_cap pass

# Check that the units Magic writes would be caught
check well_cap_magic_units reject

# Check that a perimeter under Magic's name pj would be caught
check well_cap_pj reject

exit [expr {$failed > 0}]
