#!/usr/bin/env tclsh
# Clock bench noise estimate tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set bench [file join $root benches clock.sp]
source [file join $root tests common.tcl]

set folder [scratch_folder clock_noise_test]
set settings [dict create bench $bench corner tt temp 27 vdd 1.8 folder $folder]
set noise_figures {noise_s3_uv slope_s3_v_per_ns jitter_fs}

# Write the decision node beside the pads file so that the slope can be found here too
dict set settings replace [list "wrdata clock_pads.txt padp padn clkout" \
    "wrdata clock_pads.txt padp padn clkout\nsetplot \$tranplot\nwrdata decision.txt v(xdut.s3)"]

# Read two columns of a wrdata file
proc read_columns {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    set times {}
    set values {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$path has a line that is not two numbers: '$line'"
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Average the slope at each crossing of a level after a start time, interpolating between samples
proc crossing_slopes {times values level start} {
    set rises {}
    set falls {}
    for {set index 1} {$index < [llength $times] - 1} {incr index} {
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {[lindex $times $index] <= $start || ($before > $level) == ($after > $level)} {
            continue
        }
        # fit a line through the samples on either side of the crossing
        set low [expr {max(0, $index - 2)}]
        set high [expr {min([llength $times] - 1, $index + 1)}]
        set slope [expr {([lindex $values $high] - [lindex $values $low]) / ([lindex $times $high] - [lindex $times $low])}]
        if {$after > $before} {
            lappend rises $slope
        } else {
            lappend falls $slope
        }
    }
    return [list $rises $falls]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Run the bench at tt and check the noise figures against the waveform and the summary
puts "case: clean"
if {[catch {
    lassign [run_bench $settings clean {}] code figures supply output
    if {$code != 0} {
        error "ngspice exit code $code"
    }
    foreach name [concat $noise_figures switch_v] {
        puts "  $name = [figure $figures $name]"
    }

    # slope of both edges, each sign kept apart
    lassign [read_columns [file join $folder decision.txt]] times values
    lassign [crossing_slopes $times $values [figure $figures switch_v] 16e-9] rises falls
    if {[llength $rises] != 20 || [llength $falls] != 20} {
        error "[llength $rises] rising and [llength $falls] falling crossings, expected 20 each"
    }
    set rise [expr {[mean $rises] / 1e9}]
    set fall [expr {[mean $falls] / 1e9}]
    puts [format "  rising %.3f V/ns, falling %.3f V/ns" $rise $fall]
    if {$rise <= 0 || $fall >= 0} {
        error "edge slopes have the wrong signs"
    }
    expect $figures slope_s3_v_per_ns [expr {($rise - $fall) / 2}] [expr {0.03 * ($rise - $fall) / 2}]

    # jitter from the two other figures
    set expected [expr {[figure $figures noise_s3_uv] / [figure $figures slope_s3_v_per_ns]}]
    expect $figures jitter_fs $expected [expr {1e-4 * $expected}]

    # total and dominant device from the summary ngspice wrote
    set channel [open [file join $folder clock_noise.txt] r]
    set summary [read $channel]
    close $channel
    if {![regexp -line {^onoise_total = (\S+)$} $summary -> total]} {
        error "no onoise_total in clock_noise.txt"
    }
    expect $figures noise_s3_uv [expr {1e6 * $total}] [expr {1e-4 * 1e6 * $total}]
    set dominant [exec [info nameofexecutable] scripts/noise_summary.tcl [file join $folder clock_noise.txt] 2>@1]
    set device [lindex [split [string trim $dominant] "\n"] end 0]
    puts "  the summary names $device"
} message]} {
    report clean $message
} else {
    report clean ""
}

# Check that a run which can't give the figures stops with an error and prints none of them
proc expect_void {case changes stop} {
    global settings noise_figures
    puts "case: $case"
    set case_settings $settings
    if {[llength $changes] > 0} {
        dict set case_settings replace $changes
    }
    if {[catch {
        lassign [run_bench $case_settings $case {} $stop] code figures supply output
        if {$code == 0} {
            error "ngspice exit code 0"
        }
        foreach name $noise_figures {
            if {[dict exists $figures $name]} {
                error "printed $name"
            }
        }
        if {![regexp -line {^clock: error: the noise estimate is incomplete} $output]} {
            error "no error line"
        }
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

# A transient that ends before the measured window has no crossing to take the slope from
expect_void no_crossing {} 12n

file delete -force $folder
puts "[expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]"
exit [expr {$failures > 0}]
