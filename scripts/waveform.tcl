# Waveform tables and crossings

namespace eval waveform {}

# Accept plain decimal numbers only, because Tcl also reads nan, inf and hex as doubles
proc waveform::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Read a table of a scale column (time or a swept source) and named signals, as ngspice's wrdata writes it
proc waveform::read_table {path} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    # find the header
    set header {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $header] < 2} {
        error "$path has no header of a scale and signal names"
    }
    foreach name $header {
        if {[is_number $name]} {
            error "$path has no header of a scale and signal names: it starts with '$name'"
        }
    }
    set names {}
    foreach name $header {
        regsub -nocase {^v\((.*)\)$} $name {\1} name
        lappend names [string tolower $name]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path names a column twice: '$header'"
    }

    # read every row, refusing anything that is not a row of numbers
    set columns [lrepeat [llength $names] {}]
    set last_time ""
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $line_number of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "line $line_number of $path holds '$field', which is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$last_time ne "" && $time <= $last_time} {
            error "line $line_number of $path steps its scale backwards"
        }
        set last_time $time
        set index 0
        foreach field $fields {
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two samples"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Return one column of a table, or fail when it is missing
proc waveform::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no column $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

# Return the difference of two columns
proc waveform::difference {table plus minus} {
    set result {}
    foreach a [column $table $plus] b [column $table $minus] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# List the times at which a signal crosses a level, rising or falling, interpolated
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set result {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set before [expr {$previous_value - $level}]
            set after [expr {$value - $level}]
            if {($direction eq "rise" && $before < 0 && $after >= 0) ||
                ($direction eq "fall" && $before > 0 && $after <= 0)} {
                lappend result [expr {$previous_time + ($time - $previous_time) * double($before) / ($before - $after)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Average the time from each reference crossing in a window to the next target crossing
proc waveform::mean_delay {references targets from to} {
    set total 0.0
    set count 0
    foreach reference $references {
        if {$reference < $from || $reference >= $to} {
            continue
        }
        set found ""
        foreach target $targets {
            if {$target > $reference} {
                set found $target
                break
            }
        }
        if {$found eq ""} {
            error "no target crossing follows the reference crossing at $reference s"
        }
        set total [expr {$total + $found - $reference}]
        incr count
    }
    if {$count == 0} {
        error "no reference crossing between $from and $to s"
    }
    return [expr {$total / $count}]
}

# Return the high time over whole periods in a window, in percent
proc waveform::duty {rises falls from to} {
    set inside {}
    foreach rise $rises {
        if {$rise >= $from && $rise <= $to} {
            lappend inside $rise
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two rising edges between $from and $to s"
    }
    set high 0.0
    foreach start [lrange $inside 0 end-1] stop [lrange $inside 1 end] {
        set found ""
        foreach fall $falls {
            if {$fall > $start && $fall < $stop} {
                set found $fall
                break
            }
        }
        if {$found eq ""} {
            error "no falling edge between the rising edges at $start and $stop s"
        }
        set high [expr {$high + $found - $start}]
    }
    return [expr {100.0 * $high / ([lindex $inside end] - [lindex $inside 0])}]
}

# Return the mean slope of a signal at its crossings of a level, rising and falling taken apart
proc waveform::slope_at {times values level direction from to} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set total 0.0
    set count 0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time >= $from && $time <= $to} {
            set before [expr {$previous_value - $level}]
            set after [expr {$value - $level}]
            if {($direction eq "rise" && $before < 0 && $after >= 0) ||
                ($direction eq "fall" && $before > 0 && $after <= 0)} {
                set total [expr {$total + abs($value - $previous_value) / double($time - $previous_time)}]
                incr count
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$count == 0} {
        error "the signal never crosses $level ($direction) between $from and $to s"
    }
    return [expr {$total / $count}]
}

# Return where a swept output crosses a level, which it must do exactly once, and its slope there
proc waveform::toggle_point {table output level} {
    set sweep [column $table [lindex [dict keys $table] 0]]
    set values [column $table $output]
    set found [crossings $sweep $values $level rise]
    if {[llength $found] != 1} {
        error "$output rises through $level [llength $found] times in the sweep, not once"
    }
    set slope [slope_at $sweep $values $level rise [lindex $sweep 0] [lindex $sweep end]]
    return [list [lindex $found 0] $slope]
}

# Return the mean delay of one edge from an input's crossing to an output's crossing
proc waveform::edge_delay {table input input_level output output_level direction window} {
    set times [column $table time]
    set from [crossings $times [column $table $input] $input_level $direction]
    set to [crossings $times [column $table $output] $output_level $direction]
    return [mean_delay $from $to {*}$window]
}

# Return the mean delay from the pads' rising zero crossings to CLKOUT's next rising edge,
# and CLKOUT's duty cycle, both in one window
proc waveform::delay_and_duty {table threshold from to} {
    set times [column $table time]
    set inputs [crossings $times [difference $table padp padn] 0 rise]
    set output [column $table clkout]
    set rises [crossings $times $output $threshold rise]
    set falls [crossings $times $output $threshold fall]
    return [list [mean_delay $inputs $rises $from $to] [duty $rises $falls $from $to]]
}
