# Model and model bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
source [file join $root scripts waveform.tcl]

set folder [scratch_folder model_test]
puts "testing model/despadrx.sv and benches/model.tcl in $folder"

set omega [expr {2 * acos(-1) * 250e6}]

# Run the model on the clock stimulus with the given parameters and measure it
proc run_model {name parameters} {
    global root folder
    set binary [file join $folder $name.vvp]
    set wave [file join $folder $name.txt]
    set command [list iverilog -g2012 -s model_tb -o $binary]
    dict for {key value} $parameters {
        lappend command -P model_tb.$key=$value
    }
    lappend command [file join $root benches model_tb.sv] [file join $root model despadrx.sv] \
        [file join $root rtl mode_decoder.sv]
    exec {*}$command 2>@1
    exec vvp -n $binary +wave=$wave
    return [waveform::delay_and_duty [waveform::read_table $wave] 0.9 16e-9 96e-9]
}

proc check_model {case parameters expected_delay expected_duty} {
    if {[catch {run_model $case $parameters} result]} {
        report $case "model run failed: $result"
        return
    }
    lassign $result delay duty
    if {abs($delay - $expected_delay) > 1e-12 || abs($duty - $expected_duty) > 0.05} {
        report $case [format "delay %.2f ps and duty %.3f %%, expected %.2f ps and %.3f %%" \
            [expr {$delay * 1e12}] $duty [expr {$expected_delay * 1e12}] $expected_duty]
    } else {
        report $case ""
    }
}

# Known answer: the pole's phase delay plus the stages, 400 ps rising and 300 ps falling
set stages {front_rise_ps 100 front_fall_ps 100 gain_rise_ps 100 gain_fall_ps 50 \
    mirror_rise_ps 150 mirror_fall_ps 100 buffer_rise_ps 50 buffer_fall_ps 50}
set pole 100e-12
set pole_delay [expr {atan($omega * $pole) / $omega}]
check_model pole_and_stages [dict merge $stages {rs_pole_ps 100 offset_mv 0}] \
    [expr {$pole_delay + 400e-12}] [expr {100.0 * (2000e-12 - 100e-12) / 4e-9}]

# Known answer with 1 mV of offset, which moves the rising toggle later and the falling one earlier
set gate_amplitude [expr {0.1 / sqrt(1 + pow($omega * $pole, 2))}]
set shift [expr {asin(0.001 / $gate_amplitude) / $omega}]
check_model offset [dict merge $stages {rs_pole_ps 100 offset_mv 1}] \
    [expr {$pole_delay + 400e-12 + $shift}] [expr {100.0 * (2000e-12 - 100e-12 - 2 * $shift) / 4e-9}]

# The bench fails without its run folder, and on a garbled supply
proc run_bench {case settings pattern} {
    global root env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $settings
    set code 0
    if {[catch {exec tclsh [file join $root benches model.tcl] 2>@1} output options]} {
        set code 1
    }
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    if {$code == 0} {
        report $case "the bench passed: $output"
    } elseif {![regexp "model: error: $pattern" $output]} {
        report $case "not the expected error: $output"
    } else {
        report $case ""
    }
}
set header [file join $folder header.spice]
set netlist [file join $folder cells.spice]
close [open $header w]
close [open $netlist w]
cd $root
run_bench no_folder [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8] \
    {SIGNOFF_DIR is not set}
run_bench garbled_supply [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8V] \
    {SIGNOFF_VDD is not a positive number}
run_bench missing_netlist [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
    SIGNOFF_NETLIST [file join $folder absent.spice] SIGNOFF_VDD 1.8] {SIGNOFF_NETLIST names no file}

# An empty netlist leaves the first deck's blocks undefined, so its simulation fails
run_bench failed_simulation [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8] \
    {ngspice}

file delete -force $folder
exit [expr {$failures > 0}]
