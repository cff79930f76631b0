#!/usr/bin/env tclsh
# Leakage bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set bench [file join $root benches leak.sp]
set vdd 1.98
set force_ohms 1e3
source [file join $root tests common.tcl]

# Make a scratch run folder
set folder [scratch_folder leak_measure_test]
set settings [dict create bench $bench corner tt temp 105 vdd $vdd folder $folder]

# Give the resistor that draws a current from a full-swing level behind the forcing resistor
proc plant_ohms {amps {series 0}} {
    global vdd
    return [format %.6g [expr {$vdd / $amps - $series}]]
}

# Run one planted case and check its figures against a script of expectations
proc planted_case {case extra checks} {
    global clean
    puts "case: $case"
    if {![info exists clean]} {
        report $case "no clean reference"
        return
    }
    if {[catch {
        lassign [run_bench $::settings $case $extra] code figures supply output
        if {$code != 0} {
            error "ngspice exit code $code"
        }
        set ::figures $figures
        set ::supply $supply
        uplevel #0 $checks
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

set stamp [clock milliseconds]

# Check the clean bench and keep its figures as the reference
puts "case: clean"
if {[catch {
    lassign [run_bench $settings clean {}] code figures supply output
    if {$code != 0} {
        error "ngspice exit code $code"
    }
    foreach name {ileak_p_na ileak_n_na iclamp_ua} {
        dict set clean $name [figure $figures $name]
        puts "  $name = [dict get $clean $name]"
    }
    if {![string is double -strict $supply]} {
        error "no supply current in the initial transient solution"
    }
    dict set clean supply $supply

    # The planted currents are 30 nA and up, so larger clean leakage would blur them.
    foreach name {ileak_p_na ileak_n_na} {
        if {[dict get $clean $name] > 3.0} {
            error "$name = [dict get $clean $name] is too large for the planted currents"
        }
    }
} message]} {
    unset -nocomplain clean
    report clean $message
} else {
    report clean ""
}

# Set the planted-current tolerance from the clean leakage
if {[info exists clean]} {
    set margin_p [dict get $clean ileak_p_na]
    set margin_n [dict get $clean ileak_n_na]
}

# Draw 50 nA from ATBP at the high level alone
planted_case p_high_only [list "Rplant atbp 0 [plant_ohms 50e-9 $force_ohms]"] {
    expect $figures ileak_p_na 50 [expr {$margin_p + 0.5}]
    expect $figures ileak_n_na [dict get $clean ileak_n_na] 0.02
}

# Draw 50 nA from ATBP at the low level alone, current flowing out of the pin
planted_case p_low_only [list "Rplant atbp vdd [plant_ohms 50e-9 $force_ohms]"] {
    expect $figures ileak_p_na 50 [expr {$margin_p + 0.5}]
    expect $figures ileak_n_na [dict get $clean ileak_n_na] 0.02
}

# Draw unequal currents from ATBN at the two levels, in both orders
planted_case n_low30_high70 [list \
    "Rplant_low atbn vdd [plant_ohms 30e-9 $force_ohms]" \
    "Rplant_high atbn 0 [plant_ohms 70e-9 $force_ohms]"] {
    expect $figures ileak_n_na 70 [expr {$margin_n + 0.7}]
    expect $figures ileak_p_na [dict get $clean ileak_p_na] 0.02
}
planted_case n_low70_high30 [list \
    "Rplant_low atbn vdd [plant_ohms 70e-9 $force_ohms]" \
    "Rplant_high atbn 0 [plant_ohms 30e-9 $force_ohms]"] {
    expect $figures ileak_n_na 70 [expr {$margin_n + 0.7}]
    expect $figures ileak_p_na [dict get $clean ileak_p_na] 0.02
}

# Add 1 uA at the clamp's own rail, which the clamp figure must count in full
planted_case clamp_rail_load [list "Rplant xdut.vdd_clamp 0 [plant_ohms 1e-6]"] {
    expect $figures iclamp_ua [expr {[dict get $clean iclamp_ua] + 1.0}] 0.01
}

# Add 2 uA at the pad networks' rail and at the supply pin, which must move only the supply current
foreach {case node} {esd_rail_load xdut.vdd_esd supply_pin_load vdd} {
    planted_case $case [list "Rplant $node 0 [plant_ohms 2e-6]"] {
        expect $figures iclamp_ua [dict get $clean iclamp_ua] 0.01
        if {![string is double -strict $supply]} {
            error "no supply current in the initial transient solution"
        }
        expect_value supply_ua [expr {([dict get $clean supply] - $supply) * 1e6}] 2.0 0.02
    }
}

# Check that a transient cut short prints no figure and says why
check_cut_short $settings leak 5u

# Check that a transient with no solution prints no figure and names the failed measures
puts "case: transient_failed"
if {[catch {
    lassign [run_bench $settings transient_failed [list "Vconflict vdd 0 1"]] code figures supply output
    if {[dict size $figures] > 0} {
        error "printed [dict keys $figures]"
    }
    foreach name {ip_low ip_high in_low in_high iclamp_avg} {
        if {![regexp -line "^leak: measure $name failed" $output]} {
            error "no failure line for $name"
        }
    }
} message]} {
    report transient_failed $message
} else {
    report transient_failed ""
}

file delete -force $folder
puts "ran in [format %.0f [expr {([clock milliseconds] - $stamp) / 1000.0}]] s"
puts [expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]
exit [expr {$failures > 0}]
