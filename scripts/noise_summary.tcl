# Dominant noise device

proc fail {message} {
    puts stderr "noise_summary: error: $message"
    exit 1
}

# Accept plain decimal numbers only, because Tcl also reads nan, inf and hex as doubles
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

if {[llength $argv] != 1} {
    fail "usage: noise_summary.tcl FILE"
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    fail "no noise summary $path"
}
set channel [open $path r]
set lines [split [read $channel] "\n"]
close $channel

# Read every integrated output noise entry
# ngspice names a device's total onoise_total.m.PATH or onoise_total_r.PATH, and each of
# its generators by the same name with a suffix after a dot or an underscore.
set values [dict create]
set total ""
set line_number 0
foreach line $lines {
    incr line_number
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        fail "line $line_number of $path is not 'name = value': '$line'"
    }
    if {![is_number $value] || $value < 0} {
        fail "line $line_number of $path has no noise voltage: '$line'"
    }
    if {$name eq "onoise_total"} {
        set total $value
    } elseif {[regexp {^onoise_total[._](.+)$} $name -> device]} {
        dict set values $device $value
    }
}
if {$total eq ""} {
    fail "$path holds no onoise_total"
}
if {[dict size $values] == 0} {
    fail "$path holds no per-device entry, so the noise analysis had no summary points"
}

# Pick the largest entry
set largest ""
set largest_value -1.0
dict for {device value} $values {
    if {$value > $largest_value} {
        set largest $device
        set largest_value $value
    }
}

# Name the device itself when the largest entry is one of its generators
set owner $largest
set parent_length 0
dict for {device value} $values {
    set length [string length $device]
    if {$length < [string length $largest] && $length > $parent_length
            && [string range $largest 0 [expr {$length - 1}]] eq $device
            && [string index $largest $length] in {. _}} {
        set owner $device
        set parent_length $length
    }
}
if {$largest_value > $total * 1.000001} {
    fail "$owner gives [format %.4g $largest_value] V, more than the total [format %.4g $total] V"
}
puts stderr [format "noise_summary: %d entries, total %.4g V rms, largest %s with %.4g V rms" \
    [dict size $values] $total $owner $largest_value]
puts [format "%s %.0f" $owner [expr {1e6 * $largest_value}]]
