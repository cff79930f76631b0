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

# Build a deck from the real bench with extra elements placed before its control block
proc write_deck {path extra stop} {
    global env root bench vdd
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set handle [open $bench]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle

    # Cut the transient short when asked
    if {$stop ne ""} {
        if {[regsub -line -nocase {^(\s*tran\s+\S+\s+)\S+} $text "\\1$stop" text] != 1} {
            error "no single tran line in the bench"
        }
    }

    if {![regexp -line -nocase -indices {^\.control\M} $text place]} {
        error "no .control line in the bench"
    }
    set at [lindex $place 0]
    set text "[string range $text 0 [expr {$at - 1}]][join $extra "\n"]\n[string range $text $at end]"

    # The bench includes the top level itself, so skip every circuit file it already names.
    set lines [list "* leakage bench under test" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 105" \
        ".param vdd=$vdd" \
        ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    foreach file [lsort [glob -directory [file join $root circuits] *.spice]] {
        if {[string first $file $text] < 0} {
            lappend lines ".include $file"
        }
    }
    lappend lines $text

    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Run one deck and return its exit code, figures, supply current at the start and text
proc run_bench {name extra {stop ""}} {
    global folder env
    set deck [file join $folder $name.sp]
    write_deck $deck $extra $stop
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set env(OMP_NUM_THREADS) 1
    set start [clock milliseconds]
    set code 0
    set here [pwd]
    cd $folder
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            cd $here
            error "ngspice did not run: $output"
        }
    }
    cd $here
    puts "  $name ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s, exit code $code"

    set figures [dict create]
    set supply ""
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[regexp {^vsupply#branch\s+(\S+)\s*$} $line -> value]} {
            set supply $value
        }
    }
    return [list $code $figures $supply $output]
}

# Return one figure as a number, or raise an error naming what was wrong
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name printed"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Compare one value, or one printed figure, with its expected value
proc expect {figures name expected tolerance} {
    expect_value $name [figure $figures $name] $expected $tolerance
}

proc expect_value {name got expected tolerance} {
    puts [format "  %s = %.4g, expected %.4g within %.2g" $name $got $expected $tolerance]
    if {abs($got - $expected) > $tolerance} {
        error [format "%s = %.4g, expected %.4g within %.2g" $name $got $expected $tolerance]
    }
}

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
        lassign [run_bench $case $extra] code figures supply output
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
    lassign [run_bench clean {}] code figures supply output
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
puts "case: transient_cut_short"
if {[catch {
    lassign [run_bench transient_cut_short {} 5u] code figures supply output
    if {[dict size $figures] > 0} {
        error "printed [dict keys $figures]"
    }
    if {![regexp -line {^leak: transient stopped at } $output]} {
        error "no transient failure line"
    }
} message]} {
    report transient_cut_short $message
} else {
    report transient_cut_short ""
}

# Check that a transient with no solution prints no figure and names the failed measures
puts "case: transient_failed"
if {[catch {
    lassign [run_bench transient_failed [list "Vconflict vdd 0 1"]] code figures supply output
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
