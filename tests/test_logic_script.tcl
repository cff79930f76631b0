# Logic bench script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
source [file join $root scripts logic.tcl]

set folder [scratch_folder logic_script_test]
puts "testing scripts/logic.tcl, benches/logic_tb.sv and benches/logic_reset_tb.sv in $folder"

proc expect_count {case text name expected} {
    if {[catch {logic::count $text $name} value]} {
        report $case "refused: $value"
    } elseif {$value != $expected} {
        report $case "read $name = $value, expected $expected"
    } else {
        report $case ""
    }
}

proc expect_refused {case text name} {
    if {![catch {logic::count $text $name} value]} {
        report $case "read $name = $value from '$text'"
    } else {
        puts "  $case: $value"
        report $case ""
    }
}

# Read the count lines
expect_count known_answer "logic_tb: FAIL TM 01 after 00: rx_en is 1\nlogic_tb: FAIL TM 10 after 01: out_switch is 0\nfailures = 2\n" failures 2
expect_count zero "logic_reset_tb: 4000 samples\nunknowns = 0\n" unknowns 0
expect_refused missing "logic_tb: 27 windows checked\n" failures
expect_refused other_count "unknowns = 0\n" failures
expect_refused two_counts "failures = 0\nfailures = 1\n" failures
expect_refused garbled_suffix "failures = 2x\n" failures
expect_refused garbled_negative "failures = -1\n" failures
expect_refused garbled_empty "failures = \n" failures
expect_refused garbled_fraction "unknowns = 0.5\n" unknowns
expect_refused zero_with_failure "logic_tb: FAIL TM 11 after 10: clkout is 1\nfailures = 0\n" failures

# Copy a source with one edit made
proc edited_copy {source pattern replacement name} {
    global folder
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "no single match of '$pattern' in $source"
    }
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set model [file join $root model despadrx.sv]
set decoder [file join $root rtl mode_decoder.sv]
set logic_bench [file join $root benches logic_tb.sv]
set reset_bench [file join $root benches logic_reset_tb.sv]

# Swap the bits of the input-switch term: 7 windows in each of 01 and 10, two outputs wrong in each
puts "case: swapped_bits"
if {[catch {
    set swapped [edited_copy $decoder {^(\s*assign\s+in_sw_en\s*=)[^;]*;} {\1 tm1 \& ~tm0;} swapped.sv]
    set output [logic::run_bench $folder logic_tb [list $logic_bench $model $swapped]]
    logic::count $output failures
} result]} {
    report swapped_bits $result
} elseif {$result != 28} {
    report swapped_bits "failures = $result, expected 28"
} else {
    report swapped_bits ""
}

# Leave out_sw_en undriven: z at all four codes in every one of 4000 samples
puts "case: undriven_output"
if {[catch {
    set undriven [edited_copy $decoder {^\s*assign\s+out_sw_en\s*=.*$} "" undriven.sv]
    set output [logic::run_bench $folder logic_reset_tb [list $reset_bench $model $undriven]]
    logic::count $output unknowns
} result]} {
    report undriven_output $result
} elseif {$result != 16000} {
    report undriven_output "unknowns = $result, expected 16000"
} else {
    report undriven_output ""
}

# Refuse a missing source and one that does not compile
if {![catch {logic::run_bench $folder logic_tb [list $logic_bench $model [file join $folder absent.sv]]} message]} {
    report missing_source "no error"
} else {
    puts "  missing_source: $message"
    report missing_source [expr {[regexp {no file} $message] ? "" : "wrong error: $message"}]
}
set broken [file join $folder broken.sv]
set channel [open $broken w]
puts $channel "module mode_decoder (input logic tm1"
close $channel
if {![catch {logic::run_bench $folder logic_tb [list $logic_bench $model $broken]} message]} {
    report broken_source "no error"
} else {
    puts "  broken_source: [string range $message 0 80]"
    report broken_source [expr {[regexp {iverilog failed} $message] ? "" : "wrong error: $message"}]
}

# Run the script as signoff does, with some variables of the environment replaced
proc run_script {settings} {
    global env root
    set saved {}
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] [file join $root scripts logic.tcl] 2>/dev/null} output]
    cd $here
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    return [list $status $output]
}

puts "case: whole_script"
lassign [run_script [list SIGNOFF_DIR [file join $folder run]]] status output
if {$status != 0} {
    report whole_script "exited with an error: $output"
} elseif {$output ne "failures = 0\nunknowns = 0"} {
    report whole_script "printed '$output'"
} else {
    report whole_script ""
}

puts "case: no_simulator"
file mkdir [file join $folder empty]
lassign [run_script [list SIGNOFF_DIR [file join $folder run] PATH [file join $folder empty]]] status output
if {$status == 0} {
    report no_simulator "exited with no error: $output"
} elseif {[regexp -line {^(failures|unknowns)} $output]} {
    report no_simulator "printed a count: $output"
} else {
    report no_simulator ""
}

file delete -force $folder
exit [expr {$failures > 0}]
