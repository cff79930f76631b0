# Flow report readers

# Accept plain decimal numbers only, because Tcl also reads nan, inf and hex as doubles
proc flow_is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc flow_read_file {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the worst setup and hold slack of each corner from full report_checks paths.
# Returns a dict of setup_slow, hold_slow, setup_fast and hold_fast in ns.
proc flow_timing_slacks {path} {
    set text [flow_read_file $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    # Check the time unit
    if {![regexp -line {^\s*time\s+(\S+)\s*$} $text -> unit]} {
        error "no time unit in $path"
    }
    if {$unit ne "1ns"} {
        error "time unit in $path is $unit, not 1ns"
    }

    # Check that the parasitics cover every driver
    set annotations [regexp -all -line -inline {^Found (\S+) unannotated drivers\.\s*$} $text]
    if {[llength $annotations] == 0} {
        error "no parasitic annotation summary in $path"
    }
    foreach {line count} $annotations {
        if {$count ne "0"} {
            error "$count drivers without parasitics in $path"
        }
    }
    if {[regexp -line {^No paths found\.} $text]} {
        error "a path report in $path found no paths"
    }

    # Split the report into paths and keep the worst slack of each kind and corner
    set worst [dict create]
    set pieces [lrange [split [regsub -all -line {^Startpoint:} $text "\x01&"] "\x01"] 1 end]
    set number 0
    foreach piece $pieces {
        incr number
        if {![regexp -line {^Path Type:\s+(\S+)\s*$} $piece -> type]} {
            error "path $number in $path has no path type"
        }
        if {![regexp -line {^Corner:\s+(\S+)\s*$} $piece -> corner]} {
            error "path $number in $path has no corner"
        }
        if {![regexp -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $piece -> slack state]} {
            error "path $number in $path has no slack line"
        }
        if {![flow_is_number $slack]} {
            error "slack of path $number in $path is not a number: '$slack'"
        }
        if {($state eq "MET" && $slack < 0) || ($state eq "VIOLATED" && $slack > 0)} {
            error "slack of path $number in $path is $slack but marked $state"
        }
        switch -- $type {
            max {set check setup}
            min {set check hold}
            default {error "path $number in $path has path type '$type'"}
        }
        if {$corner ni {slow fast}} {
            error "path $number in $path is at corner '$corner'"
        }
        set key ${check}_$corner
        if {![dict exists $worst $key] || $slack < [dict get $worst $key]} {
            dict set worst $key $slack
        }
    }

    foreach key {setup_slow hold_slow setup_fast hold_fast} {
        if {![dict exists $worst $key]} {
            error "no [string map {_ " path at the "} $key] corner in $path"
        }
    }
    return $worst
}

# Read the detailed router's last violation count and check it against its DRC report
proc flow_route_violations {log_path drc_path} {
    set text [flow_read_file $log_path]
    set counts [regexp -all -line -inline {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} $text]
    if {[llength $counts] == 0} {
        error "no violation count in $log_path"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "detailed routing did not complete in $log_path"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "violation count in $log_path is not a whole number: '$count'"
    }

    # Count the records of the router's DRC report
    set records 0
    set number 0
    foreach line [split [flow_read_file $drc_path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr records
        } elseif {![regexp {^\s} $line]} {
            error "line $number of $drc_path is not part of a violation record: '$line'"
        }
    }
    if {$records != $count} {
        error "$drc_path holds $records violations, $log_path counts $count"
    }
    return $count
}

# Read the antenna check that follows detailed routing
proc flow_antenna_violations {log_path} {
    set text [flow_read_file $log_path]
    set counts [regexp -all -line -inline {^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$} $text]
    if {[llength $counts] == 0} {
        error "no antenna check in $log_path"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "antenna count in $log_path is not a whole number: '$count'"
    }
    return $count
}

# Count the items of a KLayout DRC report database
proc flow_drc_items {path} {
    set text [flow_read_file $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "$path is not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        if {[regexp {<items/>} $text]} {
            return 0
        }
        error "no items section in $path"
    }
    set opened [regexp -all {<item>} $items]
    set closed [regexp -all {</item>} $items]
    if {$opened != $closed} {
        error "$path has $opened items opened and $closed closed"
    }
    return $opened
}
