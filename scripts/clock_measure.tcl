# Clock bench duty cycle

# Set the window of the last 20 input periods at 250 MHz
set window_start 16e-9
set window_end 96e-9

proc fail {message} {
    puts stderr "clock_measure: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "clock_measure: $message"
}

# Accept plain decimal numbers only, because Tcl also reads nan, inf and hex as doubles
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Read the run folder and supply from the environment
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} {
    fail "SIGNOFF_VDD is not set"
}
set vdd [string trim $::env(SIGNOFF_VDD)]
if {![is_number $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
set threshold [expr {$vdd / 2.0}]

# Open the waveform
set path [file join $::env(SIGNOFF_DIR) clock_wave.txt]
if {![file isfile $path]} {
    fail "no waveform file $path"
}
if {[catch {open $path r} channel]} {
    fail "cannot open $path: $channel"
}
set lines [split [read $channel] "\n"]
close $channel

# Find the header and the clkout column
set header {}
set line_number 0
foreach line $lines {
    incr line_number
    if {[string trim $line] ne ""} {
        set header [regexp -all -inline {\S+} $line]
        break
    }
}
if {[llength $header] == 0} {
    fail "$path is empty"
}
if {[llength $header] < 2 || [string tolower [lindex $header 0]] ne "time"} {
    fail "line $line_number of $path is not a header of time and signal names: '$line'"
}
set column -1
set index 0
foreach name $header {
    if {[regexp -nocase {^(v\()?([a-z0-9_]+\.)*clkout\)?$} $name]} {
        set column $index
    }
    incr index
}
if {$column < 1} {
    fail "no clkout column in the header of $path: '$header'"
}

# Parse every sample, refusing anything that is not a row of numbers
set times {}
set values {}
foreach line [lrange $lines $line_number end] {
    incr line_number
    if {[string trim $line] eq ""} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        fail "line $line_number of $path has [llength $fields] columns, the header has [llength $header]"
    }
    foreach field $fields {
        if {![is_number $field]} {
            fail "line $line_number of $path holds '$field', which is not a number"
        }
    }
    set time [lindex $fields 0]
    if {[llength $times] > 0 && $time < [lindex $times end]} {
        fail "time runs backwards at line $line_number of $path"
    }
    lappend times $time
    lappend values [lindex $fields $column]
}
set count [llength $times]
progress "read $count samples from $path, threshold [format %.4f $threshold] V"
if {$count < 2} {
    fail "$path holds $count samples"
}
# Allow 1 ps at the ends for the rounding of the time axis
if {[lindex $times 0] > $window_start + 1e-12 || [lindex $times end] < $window_end - 1e-12} {
    fail "$path covers [lindex $times 0] to [lindex $times end] s, not the window $window_start to $window_end s"
}

# Find the threshold crossings by linear interpolation
set rising {}
set falling {}
set previous_time [lindex $times 0]
set previous_value [lindex $values 0]
set high [expr {$previous_value >= $threshold}]
foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    set now_high [expr {$value >= $threshold}]
    if {$now_high != $high && $time > $previous_time} {
        set crossing [expr {$previous_time + ($threshold - $previous_value) \
            * ($time - $previous_time) / ($value - $previous_value)}]
        if {$now_high} {
            lappend rising $crossing
        } else {
            lappend falling $crossing
        }
    }
    set high $now_high
    set previous_time $time
    set previous_value $value
}
progress "found [llength $rising] rising and [llength $falling] falling crossings"

# Count the rising crossings inside the window
set edges {}
foreach crossing $rising {
    if {$crossing >= $window_start && $crossing < $window_end} {
        lappend edges $crossing
    }
}
set periods [llength $edges]
puts "periods = $periods"
if {$periods < 2} {
    fail "$periods rising crossings in the window, too few for a duty cycle"
}

# Pair each whole period with its falling crossing
set high_total 0.0
foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
    set fall ""
    foreach crossing $falling {
        if {$crossing > $start} {
            set fall $crossing
            break
        }
    }
    if {$fall eq "" || $fall >= $end} {
        fail "no falling crossing between the rising crossings at $start and $end s"
    }
    set high_total [expr {$high_total + $fall - $start}]
}
set whole [expr {$periods - 1}]
set mean_high [expr {$high_total / $whole}]
set mean_period [expr {([lindex $edges end] - [lindex $edges 0]) / $whole}]

# Print the duty cycle and its distortion
set duty [expr {100.0 * $mean_high / $mean_period}]
set distortion [expr {abs($duty - 50.0)}]
progress "mean period [format %.4f [expr {$mean_period * 1e12}]] ps over $whole whole periods"
puts [format "duty_pct = %.4f" $duty]
puts [format "dcd_pct = %.4f" $distortion]
