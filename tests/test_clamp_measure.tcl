#!/usr/bin/env tclsh
# Clamp power-up bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set vdd 1.8
source [file join $root tests common.tcl]

# Make a scratch run folder
set folder [scratch_folder clamp_measure_test]
set settings [dict create bench [file join $root benches clamp.sp] corner tt temp 27 vdd $vdd folder $folder]

# Give the resistor that draws a current from a node at the supply level
proc load_ohms {amps} {
    global vdd
    return [format %.6g [expr {$vdd / $amps}]]
}

# Run one case and pass its figures to a check command
proc clamp_case {case extra check} {
    puts "case: $case"
    if {[catch {
        lassign [run_bench $::settings $case $extra] code figures supply output
        if {$code != 0} {
            error "ngspice exit code $code"
        }
        {*}$check $figures
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

set stamp [clock milliseconds]

# Keep the clean bench's figures as the reference
proc keep_clean {figures} {
    global clean
    foreach ramp {100n 1u 10u} {
        dict set clean settled_$ramp [figure $figures clamp_settled_${ramp}_ua]
        dict set clean final_$ramp [figure $figures vdd_final_${ramp}_v]
        if {[dict get $clean settled_$ramp] > 0.1} {
            error "clean settled current of the $ramp ramp is too large for the planted currents"
        }
    }
    dict set clean deficit [figure $figures vdd_deficit_mv]
}
clamp_case clean {} keep_clean

# Plant unequal settled currents at two clamp rails, in both orders
proc check_rails {large small figures} {
    global clean
    set expected [expr {[dict get $clean settled_$large] + 2.0}]
    expect $figures clamp_settled_${large}_ua $expected 0.02
    expect $figures clamp_settled_${small}_ua [expr {[dict get $clean settled_$small] + 1.0}] 0.02
    expect $figures clamp_settled_ua $expected 0.02
}
foreach {case large small} {rails_2u_at_100n 100n 10u rails_2u_at_10u 10u 100n} {
    clamp_case $case [list \
        "Rplant_large x$large.vdd_clamp 0 [load_ohms 2e-6]" \
        "Rplant_small x$small.vdd_clamp 0 [load_ohms 1e-6]"] \
        [list check_rails $large $small]
}

# Plant unequal supply loads behind the 1 ohm sources, in both orders
proc check_supply {large figures} {
    global clean
    set drop [expr {([dict get $clean final_$large] - [figure $figures vdd_final_${large}_v]) * 1e3}]
    expect_value drop_$large $drop 5.0 0.1
    expect $figures vdd_deficit_mv [expr {[dict get $clean deficit] + 5.0}] 0.1
}
foreach {case large small} {supply_5ma_at_1u 1u 10u supply_5ma_at_10u 10u 1u} {
    clamp_case $case [list \
        "Rplant_large vdd_$large 0 [load_ohms 5e-3]" \
        "Rplant_small vdd_$small 0 [load_ohms 2e-3]"] \
        [list check_supply $large]
}

# Check that a transient cut short prints no figure and says why
check_cut_short $settings clamp 5u

file delete -force $folder
puts "ran in [format %.0f [expr {([clock milliseconds] - $stamp) / 1000.0}]] s"
puts [expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]
exit [expr {$failures > 0}]
