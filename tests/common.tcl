# Shared test helpers

set failures 0

proc report {case message} {
    if {$message eq ""} {
        puts "ok $case"
    } else {
        puts "not ok $case: $message"
        incr ::failures
    }
}

# Make an empty scratch folder under TMPDIR or /tmp
proc scratch_folder {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base ${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Build a deck from a real bench outside sign-off, with extra elements placed before its control block
proc write_deck {path settings extra stop} {
    global env root
    set bench [dict get $settings bench]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set handle [open $bench]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle

    # Apply the case's own edits to the bench text
    if {[dict exists $settings replace]} {
        set edited [string map [dict get $settings replace] $text]
        if {$edited eq $text} {
            error "the case's edits changed nothing in the bench"
        }
        set text $edited
    }

    # Put the case's own netlists in place of circuit files
    set swaps [dict create]
    if {[dict exists $settings swap]} {
        set swaps [dict get $settings swap]
        set text [string map $swaps $text]
    }

    # Cut the transient short when asked
    if {$stop ne ""} {
        if {[regsub -line -nocase {^(\s*tran\s+\S+\s+)\S+} $text "\\1$stop" text] != 1} {
            error "no single tran line in the bench"
        }
    }

    if {![regexp -line -nocase -indices {^\.control\M} $text place]} {
        error "no .control line in the bench"
    }
    set at [lindex $place 0]
    set text "[string range $text 0 [expr {$at - 1}]][join $extra "\n"]\n[string range $text $at end]"

    # Take the kit's corner section, or the case's own model lines
    if {[dict exists $settings models]} {
        set models [dict get $settings models]
    } else {
        set models [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $settings corner]"]
    }

    # The bench includes the top level itself, so skip every circuit file it already names.
    set lines [concat [list "* [file rootname [file tail $bench]] bench under test"] $models [list \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]" \
        ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]]
    foreach file [lsort [glob -directory [file join $root circuits] *.spice]] {
        if {[dict exists $swaps $file]} {
            set file [dict get $swaps $file]
        }
        if {[string first $file $text] < 0} {
            lappend lines ".include $file"
        }
    }
    lappend lines $text

    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Run one deck and return its exit code, figures, supply current at the start and text
proc run_bench {settings name extra {stop ""}} {
    global env
    set folder [dict get $settings folder]
    set deck [file join $folder $name.sp]
    write_deck $deck $settings $extra $stop
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set env(OMP_NUM_THREADS) 1
    set start [clock milliseconds]
    set code 0
    set here [pwd]
    cd $folder
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            cd $here
            error "ngspice did not run: $output"
        }
    }
    cd $here
    puts "  $name ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s, exit code $code"

    set figures [dict create]
    set supply ""
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[regexp {^vsupply#branch\s+(\S+)\s*$} $line -> value]} {
            set supply $value
        }
    }
    return [list $code $figures $supply $output]
}

# Return one figure as a number, or raise an error naming what was wrong
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name printed"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Compare one value, or one printed figure, with its expected value
proc expect {figures name expected tolerance} {
    expect_value $name [figure $figures $name] $expected $tolerance
}

proc expect_value {name got expected tolerance} {
    puts [format "  %s = %.4g, expected %.4g within %.2g" $name $got $expected $tolerance]
    if {abs($got - $expected) > $tolerance} {
        error [format "%s = %.4g, expected %.4g within %.2g" $name $got $expected $tolerance]
    }
}

# Cut a bench's transient short and check that it prints no figure and says why
proc check_cut_short {settings prefix stop} {
    puts "case: transient_cut_short"
    if {[catch {
        lassign [run_bench $settings transient_cut_short {} $stop] code figures supply output
        if {[dict size $figures] > 0} {
            error "printed [dict keys $figures]"
        }
        if {![regexp -line "^$prefix: transient stopped at " $output]} {
            error "no transient failure line"
        }
    } message]} {
        report transient_cut_short $message
    } else {
        report transient_cut_short ""
    }
}

# Expect a script to fail with an error whose text matches a pattern
proc expect_error {case pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        report $case "no error"
    } elseif {![regexp -nocase $pattern $message]} {
        report $case "wrong error: $message"
    } else {
        puts "  $case: $message"
        report $case ""
    }
}

# Give the path of a case's bad GDS: none for missing_gds, a text file for garbled_gds
proc bad_gds {folder case} {
    set gds [file join $folder $case.gds]
    if {$case eq "garbled_gds"} {
        set handle [open $gds w]
        puts -nonewline $handle "not a layout\n"
        close $handle
    }
    return $gds
}
