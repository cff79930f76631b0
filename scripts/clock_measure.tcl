# Clock bench duty cycle

source [file join [file dirname [info script]] waveform.tcl]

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

# Read the run folder and supply from the environment
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} {
    fail "SIGNOFF_VDD is not set"
}
set vdd [string trim $::env(SIGNOFF_VDD)]
if {![waveform::is_number $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
set threshold [expr {$vdd / 2.0}]

# Read the waveform and find its clkout column
set path [file join $::env(SIGNOFF_DIR) clock_wave.txt]
if {[catch {waveform::read_table $path} table]} {
    fail $table
}
set column ""
foreach name [dict keys $table] {
    if {[regexp {^([a-z0-9_]+\.)*clkout$} $name]} {
        set column $name
    }
}
if {$column eq ""} {
    fail "no clkout column in $path: [dict keys $table]"
}
set times [waveform::column $table time]
set values [waveform::column $table $column]
progress "read [llength $times] samples from $path, threshold [format %.4f $threshold] V"

# Allow 1 ps at the ends for the rounding of the time axis
if {[lindex $times 0] > $window_start + 1e-12 || [lindex $times end] < $window_end - 1e-12} {
    fail "$path covers [lindex $times 0] to [lindex $times end] s, not the window $window_start to $window_end s"
}

# Find the threshold crossings by linear interpolation
set rising [waveform::crossings $times $values $threshold rise]
set falling [waveform::crossings $times $values $threshold fall]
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
if {[catch {waveform::duty $edges $falling $window_start $window_end} duty]} {
    fail $duty
}
progress "mean period [format %.4f [expr {([lindex $edges end] - [lindex $edges 0]) / ($periods - 1) * 1e12}]] ps over [expr {$periods - 1}] whole periods"

# Print the duty cycle and its distortion
set distortion [expr {abs($duty - 50.0)}]
puts [format "duty_pct = %.4f" $duty]
puts [format "dcd_pct = %.4f" $distortion]

# Name the dominant noise device from the deck's summary
# ngspice lowercases a command run from its control block, which breaks in a checkout whose
# path has capitals, so the summary runs here.
set summary [file join $::env(SIGNOFF_DIR) clock_noise.txt]
if {[catch {exec -ignorestderr [info nameofexecutable] [file join [file dirname [info script]] noise_summary.tcl] $summary} answer]} {
    fail "noise summary of $summary: $answer"
}
set answer [lindex [split [string trim $answer] "\n"] end]
if {![regexp {^(\S+) ([0-9]+)$} $answer -> device microvolts]} {
    fail "noise summary printed '$answer', not a device and its microvolts"
}
puts "clock: the noise at xdut.s3 is dominated by $device with $microvolts uV rms"
