# Flow report tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts flow.tcl]
set tclsh [info nameofexecutable]
source [file join $root tests common.tcl]
source [file join $root scripts flow_report.tcl]

set folder [scratch_folder flow_report_test]
puts "reading flow reports in $folder"

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a case edited from a committed one, and check that the edit took
proc edited_case {name source edits} {
    global cases folder
    set text [read_text [file join $cases $source]]
    set edited [string map $edits $text]
    if {$edited eq $text} {
        error "the edits of $name changed nothing"
    }
    return [write_text [file join $folder $name] $edited]
}

# Compare the four slacks with their known answers
proc expect_slacks {case path expected} {
    if {[catch {flow_timing_slacks $path} slacks]} {
        report $case $slacks
        return
    }
    foreach {key value} $expected {
        set got [dict get $slacks $key]
        puts "  $key = $got, expected $value"
        if {abs($got - $value) > 1e-6} {
            report $case "$key = $got, expected $value"
            return
        }
    }
    report $case ""
}

# Check that a reader refuses its input with the expected complaint
proc expect_error {case pattern command} {
    if {![catch {uplevel #0 $command} message]} {
        report $case "read as $message"
    } elseif {![regexp -- $pattern $message]} {
        report $case "wrong complaint: $message"
    } else {
        puts "  refused: $message"
        report $case ""
    }
}

proc expect_count {case expected command} {
    if {[catch {uplevel #0 $command} count]} {
        report $case $count
    } elseif {$count != $expected} {
        report $case "read $count, expected $expected"
    } else {
        puts "  read $count"
        report $case ""
    }
}

set known {setup_slow 3.25 hold_slow 0.875 setup_fast 5.125 hold_fast 0.25}

puts "case: timing report with known slacks"
expect_slacks timing_known [file join $cases flow_timing.rpt] $known

puts "case: the same paths in reverse order"
set text [read_text [file join $cases flow_timing.rpt]]
set at [string first "Startpoint:" $text]
set paths [lrange [split [regsub -all -line {^Startpoint:} [string range $text $at end] "\x01&"] "\x01"] 1 end]
write_text [file join $folder reversed.rpt] "[string range $text 0 [expr {$at - 1}]][join [lreverse $paths] ""]"
expect_slacks timing_reversed [file join $folder reversed.rpt] $known

puts "case: timing report with a negative setup slack"
expect_slacks timing_negative [file join $cases flow_timing_negative.rpt] \
    {setup_slow -0.215 hold_slow 0.875 setup_fast 5.125 hold_fast 0.25}

puts "case: missing, empty and garbled timing reports"
expect_error timing_missing {no report} [list flow_timing_slacks [file join $folder none.rpt]]
expect_error timing_empty {is empty} [list flow_timing_slacks [write_text [file join $folder empty.rpt] ""]]
expect_error timing_garbled {path 4 .* no slack line} \
    [list flow_timing_slacks [file join $cases flow_timing_garbled.rpt]]

puts "case: timing reports edited one fault at a time"
foreach {case pattern edits} {
    timing_picoseconds {not 1ns} {{ time 1ns} { time 1ps}}
    timing_unannotated {2 drivers without parasitics} {{Found 0 unannotated} {Found 2 unannotated}}
    timing_no_paths {found no paths} {{Found 0 partially unannotated drivers.} "Found 0 partially unannotated drivers.\nNo paths found."}
    timing_infinite_slack {not a number} {{3.2500   slack} {INF   slack}}
    timing_met_but_negative {marked MET} {{4.5000   slack (MET)} {-4.5000   slack (MET)}}
    timing_unknown_corner {at corner 'typical'} {{Corner: fast} {Corner: typical}}
    timing_no_path_type {no path type} {{Path Type: min} {Path: min}}
} {
    expect_error $case $pattern [list flow_timing_slacks [edited_case $case.rpt flow_timing.rpt $edits]]
}

puts "case: timing report without the fast hold paths"
set at [string first "Endpoint: rx_en" $text]
set cut [string last "Startpoint:" $text $at]
write_text [file join $folder no_fast_hold.rpt] [string range $text 0 [expr {$cut - 1}]]
expect_error timing_no_fast_hold {no hold path at the fast corner} \
    [list flow_timing_slacks [file join $folder no_fast_hold.rpt]]

set route_log [file join $cases flow_route.log]
set route_drc [file join $cases flow_route_drc.rpt]

puts "case: route log and DRC report with known counts"
expect_count route_known 3 [list flow_route_violations $route_log $route_drc]
expect_count antenna_known 2 [list flow_antenna_violations $route_log]

puts "case: clean route with an empty DRC report"
set clean_log [edited_case clean_route.log flow_route.log {{Number of violations = 3.} {Number of violations = 0.}}]
expect_count route_clean 0 [list flow_route_violations $clean_log [write_text [file join $folder clean_drc.rpt] ""]]

puts "case: missing and garbled route reports"
expect_error route_missing_log {no report} [list flow_route_violations [file join $folder none.log] $route_drc]
expect_error route_missing_drc {no report} [list flow_route_violations $route_log [file join $folder none.rpt]]
expect_error route_count_disagrees {holds 2 violations, .* counts 3} \
    [list flow_route_violations $route_log [edited_case two_records.rpt flow_route_drc.rpt \
        {"violation type: Metal Spacing\n\tsrcs: net:net2 net:net5\n\tbbox = (21.6900, 15.1700) - (22.0100, 15.4300) on Layer met2\n" ""}]]
expect_error route_word_count {no violation count|not a whole number} \
    [list flow_route_violations [edited_case word.log flow_route.log {{violations = 3.} {violations = three.}}] $route_drc]
expect_error route_unfinished {did not complete} \
    [list flow_route_violations [edited_case unfinished.log flow_route.log {{[INFO DRT-0198] Complete detail routing.} {}}] $route_drc]
expect_error route_stray_line {not part of a violation record} \
    [list flow_route_violations $route_log [edited_case stray.rpt flow_route_drc.rpt {{violation type: Metal Spacing} "ERROR: out of memory\nviolation type: Metal Spacing"}]]
expect_error antenna_missing {no antenna check} \
    [list flow_antenna_violations [edited_case no_antenna.log flow_route.log {{[INFO ANT-0002]} {[INFO ANT-0092]}}]]

set drc [file join $cases flow_drc.lyrdb]

puts "case: KLayout DRC report with known items"
expect_count drc_known 4 [list flow_drc_items $drc]

puts "case: clean KLayout DRC report"
set drc_text [read_text $drc]
regsub {<items>.*</items>} $drc_text "<items>\n </items>" clean_text
expect_count drc_clean 0 [list flow_drc_items [write_text [file join $folder clean.lyrdb] $clean_text]]

puts "case: missing and cut-short KLayout DRC reports"
expect_error drc_missing {no report} [list flow_drc_items [file join $folder none.lyrdb]]
expect_error drc_cut_short {not a whole} \
    [list flow_drc_items [write_text [file join $folder cut.lyrdb] [string range $drc_text 0 [expr {[string length $drc_text] - 200}]]]]

# Run the flow script as a child and return its exit code, figures and error text
proc run_script {flow_home} {
    global env tclsh script folder
    set saved [array get env {FLOW_HOME}]
    set run [file join $folder run]
    file delete -force $run
    set env(SIGNOFF_DIR) $run
    set env(FLOW_HOME) $flow_home
    set code 0
    if {[catch {exec $tclsh $script > [file join $folder stdout.txt] 2> [file join $folder stderr.txt]} message options]} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    unset env(SIGNOFF_DIR)
    array set env $saved
    set figures {}
    foreach line [split [read_text [file join $folder stdout.txt]] "\n"] {
        if {[regexp {^\s*(\w+)\s*=} $line -> name]} {
            lappend figures $name
        }
    }
    return [list $code $figures [read_text [file join $folder stderr.txt]]]
}

proc expect_script_failure {case flow_home pattern} {
    lassign [run_script $flow_home] code figures errors
    if {$code == 0} {
        report $case "exit code 0"
    } elseif {[llength $figures] > 0} {
        report $case "printed $figures"
    } elseif {![regexp -- $pattern $errors]} {
        report $case "no clear error: [string trim $errors]"
    } else {
        puts "  exit code $code"
        report $case ""
    }
}

puts "case: flow script without a flow"
expect_script_failure script_no_flow [file join $folder no_flow] {flow: error: FLOW_HOME}

puts "case: flow script whose flow fails"
file mkdir [file join $folder failing_flow]
write_text [file join $folder failing_flow Makefile] "finish drc:\n\t@echo stopped; exit 1\n"
expect_script_failure script_flow_fails [file join $folder failing_flow] {flow: error: the flow stopped}

puts "case: flow script whose flow writes nothing"
file mkdir [file join $folder empty_flow]
write_text [file join $folder empty_flow Makefile] "finish drc:\n\t@echo done\n"
expect_script_failure script_flow_empty [file join $folder empty_flow] {flow: error: timing failed}

file delete -force $folder
puts "[expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]"
exit [expr {$failures > 0}]
