# Waveform measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
source [file join $root scripts waveform.tcl]

set folder [scratch_folder waveform_test]
puts "testing scripts/waveform.tcl in $folder"

set period 4e-9
set pi [expr {acos(-1)}]

# Write a table with a header line and rows of numbers
proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# Sample a 250 MHz input and a clock that rises a fixed delay after its rising
# crossings and stays high for a given fraction of the period
proc clock_rows {delay high {invert 0}} {
    global period pi
    set rows {}
    for {set step 0} {$step <= 24000} {incr step} {
        set time [expr {$step * 2e-12}]
        set input [expr {0.1 * sin(2 * $pi * $time / $period)}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        set clock [expr {$phase < $high ? 1.8 : 0.0}]
        if {$time < $delay} {
            set clock 0.0
        }
        if {$invert} {
            set clock [expr {1.8 - $clock}]
        }
        lappend rows [format "%.8e %.6f %.6f %.3f" $time [expr {1.1 + $input / 2}] [expr {1.1 - $input / 2}] $clock]
    }
    return $rows
}

# Measure the delay and duty cycle of a table as the model bench does
proc delay_and_duty {path} {
    return [waveform::delay_and_duty [waveform::read_table $path] 0.9 16e-9 44e-9]
}


proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Known answer: 600 ps of delay and 45 % duty
set path [file join $folder clock.txt]
write_table $path "time v(padp) v(padn) v(clkout)" [clock_rows 600e-12 1.8e-9]
lassign [delay_and_duty $path] delay duty
if {![near $delay 600e-12 1e-12] || ![near $duty 45.0 0.05]} {
    report known_answer "delay [expr {$delay * 1e12}] ps and duty $duty %, expected 600 ps and 45 %"
} else {
    report known_answer ""
}

# Inverted clock: the next rising edge comes half a period after the falling one
write_table $path "time v(padp) v(padn) v(clkout)" [clock_rows 600e-12 1.8e-9 1]
lassign [delay_and_duty $path] delay duty
if {![near $delay 2400e-12 1e-12] || ![near $duty 55.0 0.05]} {
    report inverted_clock "delay [expr {$delay * 1e12}] ps and duty $duty %, expected 2400 ps and 55 %"
} else {
    report inverted_clock ""
}

# Crossings are interpolated and kept apart by direction
set times {0 1 2 3 4}
set values {0 2 4 2 0}
set rises [waveform::crossings $times $values 1 rise]
set falls [waveform::crossings $times $values 1 fall]
if {$rises ne "0.5" || $falls ne "3.5"} {
    report crossings "rising $rises and falling $falls, expected 0.5 and 3.5"
} else {
    report crossings ""
}

# Slope at a level, rising and falling apart
set slope_rise [waveform::slope_at {0 1 2 3 4} {0 2 4 3 2} 2.5 rise 0 4]
set slope_fall [waveform::slope_at {0 1 2 3 4} {0 2 4 3 2} 2.5 fall 0 4]
if {$slope_rise != 2.0 || $slope_fall != 1.0} {
    report slope "rising $slope_rise and falling $slope_fall, expected 2 and 1"
} else {
    report slope ""
}

# Toggle point of a sweep and the edge delay of a table
set sweep [dict create sweep {-2 -1 0 1 2} out {-3 -1 1 3 5}]
lassign [waveform::toggle_point $sweep out 0] point gain
set edges [dict create time {0 1 2 3 4 5 6} a {-1 1 1 -1 -1 1 1} b {-1 -1 1 1 -1 -1 1}]
set rise [waveform::edge_delay $edges a 0 b 0 rise {0 6}]
set fall [waveform::edge_delay $edges a 0 b 0 fall {0 6}]
if {$point != -0.5 || $gain != 2.0 || $rise != 1.0 || $fall != 1.0} {
    report toggle_and_edges "toggle $point, gain $gain, delays $rise and $fall; expected -0.5, 2, 1 and 1"
} else {
    report toggle_and_edges ""
}
expect_error toggle_twice {2 times} {
    waveform::toggle_point [dict create sweep {0 1 2 3 4} out {-1 1 -1 1 1}] out 0
}

# Missing and garbled input
expect_error missing_file {no waveform file} {
    waveform::read_table [file join $folder absent.txt]
}
write_table $path "1e-12 1.1 1.1 0" {"2e-12 1.1 1.1 0"}
expect_error no_header {no header} {
    waveform::read_table $path
}
write_table $path "time v(padp) v(padn) v(clkout)" {"0 1.1 1.1 0" "1e-12 1.1 nan 0"}
expect_error not_a_number {not a number} {
    waveform::read_table $path
}
write_table $path "time v(padp) v(padn) v(clkout)" {"0 1.1 1.1 0" "1e-12 1.1 1.1"}
expect_error short_row {fields} {
    waveform::read_table $path
}
write_table $path "time v(padp) v(padn) v(clkout)" {"0 1.1 1.1 0" "2e-12 1.1 1.1 0" "1e-12 1.1 1.1 0"}
expect_error backwards {backwards} {
    waveform::read_table $path
}
write_table $path "time v(padp) v(clkout)" {"0 1.1 0" "1e-12 1.1 0"}
expect_error missing_column {no column padn} {
    delay_and_duty $path
}

# A clock that never rises after the last input crossing
expect_error no_target {no target} {
    waveform::mean_delay {1 2 3} {1.5 2.5} 0 4
}

file delete -force $folder
exit [expr {$failures > 0}]
