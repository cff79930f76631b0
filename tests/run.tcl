#!/usr/bin/env tclsh
# despadrx test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set scripts [lsort [glob -nocomplain -directory tests test_*.tcl]]
if {[llength $scripts] == 0} {
    puts stderr "no tests found under tests/"
    exit 1
}

foreach script $scripts {
    puts "running $script"
    set status 0
    if {[catch {exec tclsh $script 2>@1} output options]} {
        set status 1
    }
    set cases 0
    foreach line [split $output "\n"] {
        puts "  $line"
        if {[regexp {^ok } $line]} {
            incr passed
            incr cases
        } elseif {[regexp {^not ok } $line]} {
            incr failed
            incr cases
        }
    }

    # count a crash or a script with no case as a failure
    if {$cases == 0 || ($status != 0 && ![regexp -line {^not ok } $output])} {
        puts "not ok $script: exited with status $status"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
