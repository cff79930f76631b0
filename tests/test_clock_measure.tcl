# Clock measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts clock_measure.tcl]
set tclsh [info nameofexecutable]
source [file join $root tests common.tcl]

# Make a scratch run folder
set folder [scratch_folder clock_measure_test]
puts "running $script in $folder"

# Write a trapezoid clock as ngspice wrdata does, with a header and 10 ps samples
proc write_clock {path frequency duty {stop 100e-9}} {
    set period [expr {1.0 / $frequency}]
    set edge 60e-12
    set delay 1.3e-9
    set vdd 1.8
    set high_end [expr {$duty * $period}]
    set channel [open $path w]
    puts $channel " time            v(clkout)      "
    for {set step 0} {$step * 10e-12 <= $stop + 1e-15} {incr step} {
        set time [expr {$step * 10e-12}]
        set value 0.0
        if {$time >= $delay} {
            set phase [expr {fmod($time - $delay, $period)}]
            if {$phase < $edge} {
                set value [expr {$vdd * $phase / $edge}]
            } elseif {$phase < $high_end} {
                set value $vdd
            } elseif {$phase < $high_end + $edge} {
                set value [expr {$vdd * (1.0 - ($phase - $high_end) / $edge)}]
            }
        }
        puts $channel [format " %.8e  %.8e " $time $value]
    }
    close $channel
}

# Write the noise summary that the deck leaves beside the waveform
proc write_noise {folder} {
    set channel [open [file join $folder clock_noise.txt] w]
    puts $channel "onoise_total = 3.2145200000e-02"
    puts $channel "onoise_total_r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po = 9.6331620306e-03"
    puts $channel "onoise_total.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt = 6.9023957656e-03"
    close $channel
}

# Run the script as a child and collect its output and exit code
proc measure {vdd {script ""} {folder ""}} {
    global env tclsh
    if {$script eq ""} {
        set script $::script
    }
    if {$folder eq ""} {
        set folder $::folder
    }
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    if {$vdd eq ""} {
        unset -nocomplain env(SIGNOFF_VDD)
    } else {
        set env(SIGNOFF_VDD) $vdd
    }
    set out_file [file join $folder stdout.txt]
    set err_file [file join $folder stderr.txt]
    set code 0
    if {[catch {exec $tclsh $script > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            set code -1
        }
    }
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
    set figures [dict create]
    set channel [open $out_file r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^clock: the noise at xdut\.s3 is dominated by (\S+) with (\S+) uV rms$} $line -> device microvolts]} {
            dict set figures dominant "$device $microvolts"
        }
    }
    close $channel
    set channel [open $err_file r]
    set errors [read $channel]
    close $channel
    return [list $code $figures $errors]
}

# Check a good waveform against its known answer
proc expect_figures {case expected} {
    lassign [measure 1.8] code figures errors
    if {$code != 0} {
        report $case "exit code $code: [string trim $errors]"
        return
    }
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            report $case "no $name printed"
            return
        }
        set got [dict get $figures $name]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            report $case "$name = $got, expected $value within $tolerance"
            return
        }
    }
    report $case ""
}

# Check that a bad input fails loudly and prints no duty figure
proc expect_failure {case vdd {allowed {}}} {
    lassign [measure $vdd] code figures errors
    if {$code == 0} {
        report $case "exit code 0"
        return
    }
    if {![string match "*clock_measure: error:*" $errors]} {
        report $case "no clear error on stderr: [string trim $errors]"
        return
    }
    foreach name [dict keys $figures] {
        if {$name ni $allowed} {
            report $case "printed $name = [dict get $figures $name]"
            return
        }
    }
    report $case ""
}

set wave [file join $folder clock_wave.txt]
write_noise $folder

if {![file isfile $script]} {
    report script_present "no $script"
}

puts "case: 250 MHz, 45 % duty"
write_clock $wave 250e6 0.45
expect_figures duty_45 {periods 20 0 duty_pct 45 0.045 dcd_pct 5 0.045}

puts "case: 500 MHz, 45 % duty"
write_clock $wave 500e6 0.45
expect_figures double_frequency {periods 40 0 duty_pct 45 0.045 dcd_pct 5 0.045}

puts "case: 250 MHz, 55 % duty"
write_clock $wave 250e6 0.55
expect_figures duty_55 {periods 20 0 duty_pct 55 0.055 dcd_pct 5 0.055}

puts "case: flat output"
set channel [open $wave w]
puts $channel " time            v(clkout)      "
puts $channel " 0.00000000e+00  0.00000000e+00 "
puts $channel " 1.00000000e-07  0.00000000e+00 "
close $channel
lassign [measure 1.8] code figures errors
if {$code == 0} {
    report no_crossing "exit code 0"
} elseif {![dict exists $figures periods] || [dict get $figures periods] ne "0"} {
    report no_crossing "periods = 0 not printed"
} elseif {[dict exists $figures dcd_pct] || [dict exists $figures duty_pct]} {
    report no_crossing "a duty figure was printed"
} else {
    report no_crossing ""
}

puts "case: missing file"
file delete $wave
expect_failure missing_file 1.8

puts "case: empty file"
close [open $wave w]
expect_failure empty_file 1.8

puts "case: waveform cut short"
write_clock $wave 250e6 0.45 50e-9
expect_failure short_file 1.8

puts "case: garbled lines"
foreach {case bad_line} {
    text_line "Error: measure failed"
    one_column " 5.00000000e-08 "
    not_a_number " 5.00000000e-08  nan "
} {
    write_clock $wave 250e6 0.45
    set channel [open $wave r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $wave w]
    puts -nonewline $channel [join [linsert $lines 5001 $bad_line] "\n"]
    close $channel
    expect_failure $case 1.8
}

puts "case: noise summary"
write_clock $wave 250e6 0.45
lassign [measure 1.8] code figures errors
if {$code != 0} {
    report dominant_device "exit code $code: [string trim $errors]"
} elseif {![dict exists $figures dominant] || [dict get $figures dominant] ne "r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po 9633"} {
    report dominant_device "no dominant device line, or the wrong one"
} else {
    report dominant_device ""
}
file delete [file join $folder clock_noise.txt]
expect_failure missing_noise_summary 1.8 {periods duty_pct dcd_pct}
write_noise $folder

# Run the scripts from a checkout and a run folder whose paths have capitals
puts "case: paths with capitals"
set checkout [file join $folder Despadrx_Checkout scripts]
set capitals [file join $folder Run_Folder_TT]
file mkdir $checkout $capitals
foreach name {clock_measure.tcl waveform.tcl noise_summary.tcl} {
    file copy [file join $root scripts $name] $checkout
}
write_clock [file join $capitals clock_wave.txt] 250e6 0.45
write_noise $capitals
lassign [measure 1.8 [file join $checkout clock_measure.tcl] $capitals] code figures errors
if {$code != 0} {
    report path_with_capitals "exit code $code: [string trim $errors]"
} elseif {![dict exists $figures dominant] || ![dict exists $figures duty_pct]
        || abs([dict get $figures duty_pct] - 45) > 0.045} {
    report path_with_capitals "missing duty cycle or dominant device: $figures"
} else {
    report path_with_capitals ""
}

puts "case: missing supply"
write_clock $wave 250e6 0.45
expect_failure missing_vdd ""
expect_failure garbled_vdd "1.8V"

file delete -force $folder
puts "[expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]"
exit [expr {$failures > 0}]
