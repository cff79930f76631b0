# despadrx model bench

set root [pwd]
source [file join $root scripts waveform.tcl]

proc fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model: $message"
}

# Read the corner's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![waveform::is_number $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $::env($name)]} {
        fail "$name names no file: $::env($name)"
    }
}

# Stimulus of the clock bench
set frequency 250e6
set omega [expr {2 * acos(-1) * $frequency}]
set block_stop 48e-9
set block_window {16e-9 44e-9}
set circuit_window {16e-9 96e-9}

# Write a deck with the corner's models and cells, a bench body and a control block
proc write_deck {name title body control} {
    global folder root
    set lines [list "* despadrx model bench: $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"]
    lappend lines {*}[string map [list @ROOT@ $root] $body]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines {*}[string map [list @ROOT@ $root @VDD@ $::vdd] $control]
    lappend lines ".endc" ".end"
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run one deck in the run folder and fail on any simulator error
proc run_deck {name} {
    global folder
    progress "simulating $name"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} output]
    cd $here
    set log [file join $folder $name.log]
    if {$status != 0} {
        fail "ngspice stopped on $name.sp, see $log: [string range $output 0 300]"
    }
    if {![file isfile $log]} {
        fail "ngspice wrote no log for $name.sp"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            fail "ngspice reported on $name.sp: $line"
        }
    }
    return $text
}

# Read a table that a deck wrote, failing on anything garbled
proc table {name} {
    global folder
    if {[catch {waveform::read_table [file join $folder $name]} result]} {
        fail $result
    }
    return $result
}

# Turn two columns of a table into a PWL source
proc pwl_source {source node table column} {
    set lines [list "$source $node 0 pwl("]
    set pairs {}
    foreach time [waveform::column $table time] value [waveform::column $table $column] {
        lappend pairs "$time $value"
        if {[llength $pairs] == 8} {
            lappend lines "+ [join $pairs { }]"
            set pairs {}
        }
    }
    if {[llength $pairs] > 0} {
        lappend lines "+ [join $pairs { }]"
    }
    lappend lines "+ )"
    return $lines
}

# Drive two nodes with a table's waveforms, plus half of vdiff each way for the DC sweep
proc differential_drive {table plus minus} {
    return [concat [pwl_source Vwavep wavep $table $plus] [pwl_source Vwaven waven $table $minus] [list \
        "Vdiff vdiff 0 0" \
        "Einp $plus 0 vol='v(wavep) + 0.5 * v(vdiff)'" \
        "Einn $minus 0 vol='v(waven) - 0.5 * v(vdiff)'"]]
}

set bias {
    "Vsupply vdd 0 {vdd}"
    "Ven en 0 {vdd}"
    "Ven_b en_b 0 0"
    "Xbias nbias en en_b vdd 0 rx_bias"
}

# Simulate the pad networks with the first stage behind them
# The gate wiring and pad-side wiring are the top level's estimates.
write_deck input "pad networks and first stage, loaded by the second stage" [concat $bias {
    ".param vcm=1.1"
    "Vdiff vdiff 0 0 ac 1"
    "Vsinep sinep 0 sin({vcm} 0.05 250meg 0 0 0)"
    "Vsinen sinen 0 sin({vcm} -0.05 250meg 0 0 0)"
    "Esourcep padp_source 0 vol='v(sinep) + 0.5 * v(vdiff)'"
    "Esourcen padn_source 0 vol='v(sinen) - 0.5 * v(vdiff)'"
    "Rpadp padp_source padp 50"
    "Rpadn padn_source padn 50"
    "Cbondp padp 0 50f"
    "Cbondn padn 0 50f"
    "Xinput padp padn s1p s1n nbias vdd 0 input_network"
    "Xload s1p s1n s2p s2n nbias vdd 0 rx_gain_stage"
    ".subckt input_network PADP PADN S1P S1N NBIAS VDD VSS"
    "Cpadp PADP VSS 7.3f"
    "Cpadn PADN VSS 7.3f"
    "Xcore PADP PADN inp inn mupp mdnp mupn mdnn S1N S1P tail VDD VSS VDD VSS VDD VSS VSS core"
    "Xwellp PADP inp mupp mdnp VDD VSS VSS esd_wells"
    "Xwelln PADN inn mupn mdnn VDD VSS VSS esd_wells"
    "Cinp inp VSS 3.0f"
    "Cinn inn VSS 3.0f"
    "Xswitchp inp atbp VSS VDD VDD VSS test_switch"
    "Xswitchn inn atbn VSS VDD VDD VSS test_switch"
    "Rparkp atbp VSS 100k"
    "Rparkn atbn VSS 100k"
    "Xfront inp inn S1N S1P tail NBIAS VDD VSS rx_front"
    ".ends input_network"
}] {
    "set duts = ( xinput )"
    "source @ROOT@/benches/kit_diodes.ctl"
    "dc vdiff -0.02 0.02 0.0005"
    "wrdata input_dc.txt v(s1p) v(s1n)"
    "ac lin 1 250meg 250meg"
    "let omega = 2 * pi * 250e6"
    "let current = (v(padp_source) - v(padp)) / 50 - j(omega * 50f) * v(padp)"
    "let pad_ff = imag(current / v(padp)) / omega * 1e15"
    "print pad_ff"
    "tran 2p 48n 0 20p"
    "linearize v(padp) v(padn) v(xinput.inp) v(xinput.inn) v(s1p) v(s1n)"
    "wrdata input_wave.txt v(padp) v(padn) v(xinput.inp) v(xinput.inn) v(s1p) v(s1n)"
}
set log [run_deck input]
if {[regexp -all -line {^pad_ff\s*=} $log] != 1 ||
    ![regexp -line {^pad_ff\s*=\s*(\S+)\s*$} $log -> pad_ff] || ![waveform::is_number $pad_ff]} {
    fail "input.log holds no single pad_ff figure"
}
set input_dc [table input_dc.txt]
set input_wave [table input_wave.txt]

# Simulate the second stage on the first stage's output, loaded by the mirror stage
write_deck gain "second stage, loaded by the mirror stage" [concat $bias \
    [differential_drive $input_wave s1p s1n] {
    "Xgain s1p s1n s2p s2n nbias vdd 0 rx_gain_stage"
    "Xload s2p s2n s3 nbias en vdd 0 rx_mirror_stage"
}] {
    "dc vdiff -0.06 0.06 0.001"
    "wrdata gain_dc.txt v(s2p) v(s2n)"
    "tran 2p 48n 0 20p"
    "linearize v(s1p) v(s1n) v(s2p) v(s2n)"
    "wrdata gain_wave.txt v(s1p) v(s1n) v(s2p) v(s2n)"
}
run_deck gain
set gain_dc [table gain_dc.txt]
set gain_wave [table gain_wave.txt]

# Simulate the mirror stage on the second stage's output, loaded by the buffer
write_deck mirror "mirror stage, loaded by the output buffer" [concat $bias \
    [differential_drive $gain_wave s2p s2n] {
    "Xmirror s2p s2n s3 nbias en vdd 0 rx_mirror_stage"
    "Xload s3 clkout en vdd 0 out_buffer"
    "Cclkout clkout 0 50f"
}] {
    "dc vdiff -0.2 0.2 0.001"
    "wrdata mirror_dc.txt v(s3)"
    "tran 2p 48n 0 20p"
    "linearize v(s2p) v(s2n) v(s3)"
    "wrdata mirror_wave.txt v(s2p) v(s2n) v(s3)"
}
run_deck mirror
set mirror_dc [table mirror_dc.txt]
set mirror_wave [table mirror_wave.txt]

# Simulate the buffer on the mirror stage's output, into 50 fF and the output switch
write_deck buffer "output buffer into 50 fF" [concat $bias [pwl_source Vwave s3 $mirror_wave s3] {
    "Xbuffer s3 clkout en vdd 0 out_buffer"
    "Cclkout clkout 0 50f"
    "Xswitch clkout atbp 0 vdd vdd 0 test_switch"
    "Rpark atbp 0 100k"
}] {
    "dc vwave 0 @VDD@ 0.001"
    "wrdata buffer_dc.txt v(clkout)"
    "tran 2p 48n 0 20p"
    "linearize v(s3) v(clkout)"
    "wrdata buffer_wave.txt v(s3) v(clkout)"
}
run_deck buffer
set buffer_dc [table buffer_dc.txt]
set buffer_wave [table buffer_wave.txt]

# Simulate the whole circuit on the clock bench's stimulus
write_deck circuit "whole circuit, clock stimulus" {
    ".include @ROOT@/circuits/despadrx.spice"
    ".param vcm=1.1"
    "Vsupply vdd 0 {vdd}"
    "Rtm1 tm1 0 10k"
    "Rtm0 tm0 0 10k"
    "Vpadp padp_source 0 sin({vcm} 0.05 250meg 0 0 0)"
    "Vpadn padn_source 0 sin({vcm} -0.05 250meg 0 0 0)"
    "Rpadp padp_source padp 50"
    "Rpadn padn_source padn 50"
    "Cbondp padp 0 50f"
    "Cbondn padn 0 50f"
    "Rparkp atbp 0 100k"
    "Rparkn atbn 0 100k"
    "Cclkout clkout 0 50f"
    "Xdut padp padn clkout atbp atbn tm1 tm0 vdd 0 despadrx"
} {
    "set duts = ( xdut )"
    "source @ROOT@/benches/kit_diodes.ctl"
    "save v(padp) v(padn) v(clkout)"
    "tran 2p 96n 0 20p"
    "linearize v(padp) v(padn) v(clkout)"
    "wrdata circuit_wave.txt v(padp) v(padn) v(clkout)"
}
run_deck circuit
set circuit_wave [table circuit_wave.txt]

# Derive the offset from each stage's DC toggle point and gain
if {[catch {
    set buffer_switch [lindex [waveform::toggle_point $buffer_dc clkout [expr {$vdd / 2.0}]] 0]
    set first [waveform::toggle_point [dict create sweep [waveform::column $input_dc [lindex [dict keys $input_dc] 0]] \
        s1 [waveform::difference $input_dc s1p s1n]] s1 0.0]
    set second [waveform::toggle_point [dict create sweep [waveform::column $gain_dc [lindex [dict keys $gain_dc] 0]] \
        s2 [waveform::difference $gain_dc s2p s2n]] s2 0.0]
    set third [waveform::toggle_point $mirror_dc s3 $buffer_switch]
} message]} {
    fail "DC sweeps: $message"
}
lassign $first offset_first gain_first
lassign $second offset_second gain_second
lassign $third offset_third gain_third
set offset [expr {$offset_first + $offset_second / $gain_first + $offset_third / ($gain_first * $gain_second)}]

# Derive the R_S pole and the stage delays from the transients
if {[catch {
    set times [waveform::column $input_wave time]
    set pads [waveform::difference $input_wave padp padn]
    set gates [waveform::difference $input_wave xinput.inp xinput.inn]
    set first_output [waveform::difference $input_wave s1p s1n]
    set input_table [dict create time $times pads $pads gates $gates s1 $first_output]
    set pad_delay [expr {([waveform::edge_delay $input_table pads 0 gates 0 rise $block_window] +
                          [waveform::edge_delay $input_table pads 0 gates 0 fall $block_window]) / 2.0}]
    set gate_slope [expr {([waveform::slope_at $times $gates 0 rise {*}$block_window] +
                           [waveform::slope_at $times $gates 0 fall {*}$block_window]) / 2.0}]
    foreach direction {rise fall} {
        set front($direction) [waveform::edge_delay $input_table gates 0 s1 0 $direction $block_window]
    }

    set gain_table [dict create time [waveform::column $gain_wave time] \
        s1 [waveform::difference $gain_wave s1p s1n] s2 [waveform::difference $gain_wave s2p s2n]]
    set mirror_table [dict create time [waveform::column $mirror_wave time] \
        s2 [waveform::difference $mirror_wave s2p s2n] s3 [waveform::column $mirror_wave s3]]
    foreach direction {rise fall} {
        set gain($direction) [waveform::edge_delay $gain_table s1 0 s2 0 $direction $block_window]
        set mirror($direction) [waveform::edge_delay $mirror_table s2 0 s3 $buffer_switch $direction $block_window]
        set buffer($direction) [waveform::edge_delay $buffer_wave s3 $buffer_switch clkout [expr {$vdd / 2.0}] \
            $direction $block_window]
    }
} message]} {
    fail "block transients: $message"
}

# Count the first stage from the toggle point, so that the offset is not counted twice
set rs_pole [expr {tan($omega * $pad_delay) / $omega}]
set front(rise) [expr {$front(rise) - $offset / $gate_slope}]
set front(fall) [expr {$front(fall) + $offset / $gate_slope}]

set parameters [dict create \
    vdd $vdd \
    pad_ff $pad_ff \
    rs_pole_ps [expr {$rs_pole * 1e12}] \
    offset_mv [expr {$offset * 1e3}] \
    front_rise_ps [expr {$front(rise) * 1e12}] \
    front_fall_ps [expr {$front(fall) * 1e12}] \
    gain_rise_ps [expr {$gain(rise) * 1e12}] \
    gain_fall_ps [expr {$gain(fall) * 1e12}] \
    mirror_rise_ps [expr {$mirror(rise) * 1e12}] \
    mirror_fall_ps [expr {$mirror(fall) * 1e12}] \
    buffer_rise_ps [expr {$buffer(rise) * 1e12}] \
    buffer_fall_ps [expr {$buffer(fall) * 1e12}]]

# Run the model in Icarus on the same stimulus
progress "running the model"
set command [list iverilog -g2012 -s model_tb -o [file join $folder model.vvp]]
dict for {name value} $parameters {
    lappend command -P model_tb.$name=[format %.6g $value]
}
lappend command [file join $root benches model_tb.sv] [file join $root model despadrx.sv] \
    [file join $root rtl mode_decoder.sv]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "iverilog: $output"
}
if {[catch {exec vvp -n [file join $folder model.vvp] +wave=[file join $folder model_wave.txt] 2>@1} output]} {
    fail "vvp: $output"
}
if {[regexp -line {error} $output]} {
    fail "model run: $output"
}
set model_wave [table model_wave.txt]

# Measure the delay and duty cycle of both
set half [expr {$vdd / 2.0}]
foreach {source wave} [list transistor $circuit_wave model $model_wave] {
    if {[catch {
        lassign [waveform::delay_and_duty $wave $half {*}$circuit_window] delay($source) duty($source)
    } message]} {
        fail "$source waveform: $message"
    }
}

# Print the figures
set error [expr {100.0 * abs($delay(model) - $delay(transistor)) / $delay(transistor)}]
puts [format "delay_error_pct = %.3f" $error]
puts [format "delay_model_ps = %.2f" [expr {$delay(model) * 1e12}]]
puts [format "delay_transistor_ps = %.2f" [expr {$delay(transistor) * 1e12}]]
puts [format "duty_model_pct = %.3f" $duty(model)]
puts [format "duty_transistor_pct = %.3f" $duty(transistor)]
dict for {name value} $parameters {
    if {$name ne "vdd"} {
        puts [format "%s = %.4g" $name $value]
    }
}
puts [format "pad_gate_delay_ps = %.2f" [expr {$pad_delay * 1e12}]]
puts [format "gate_slope_v_per_ns = %.4f" [expr {$gate_slope * 1e-9}]]
puts [format "buffer_switch_v = %.4f" $buffer_switch]
puts [format "dc_gain_first = %.3f" $gain_first]
puts [format "dc_gain_second = %.3f" $gain_second]
puts [format "dc_gain_mirror = %.3f" $gain_third]
