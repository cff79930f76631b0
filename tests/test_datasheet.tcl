#!/usr/bin/env tclsh
# Datasheet script tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set script scripts/datasheet.py
set case_source tests/cases/datasheet

# The reading code needs no matplotlib, so the kit's Python runs it with --no-plots.
if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
    report python "PYTHON_EXE is not set to a Python with the klayout module"
    exit 1
}
set python $env(PYTHON_EXE)
set folder [scratch_folder datasheet_test]
puts "running $script on copies of $case_source in $folder"

# Draw a core of known size
set gds [file join $folder core.gds]
exec $python -c "import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell('core')
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 67200, 76400))
layout.write('$gds')"

# Copy the hand-made runs to a fresh folder for one case
proc fresh_case {name} {
    global folder case_source
    set case [file join $folder $name]
    file delete -force $case
    file copy $case_source $case
    return $case
}

proc edit_file {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "no '$from' in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
}

# Run the script on one case folder and return its exit code, messages and datasheet
proc run_script {case} {
    global python script gds
    set code 0
    if {[catch {exec $python $script --no-plots --run $case/run --config $case/despadrx.toml \
            --core-run $case/core --core-config $case/despadrx_core.toml --gds $gds \
            --doc $case --markdown $case/datasheet.md 2>@1} output options]} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $case/datasheet.md r]
    set page [read $channel]
    close $channel
    return [list $code $output $page]
}

proc expect_lines {text patterns} {
    foreach pattern $patterns {
        if {[string first $pattern $text] < 0} {
            error "no '$pattern'"
        }
    }
}

# Check the hand-made runs against their known answers
puts "case: known_answer"
set case [fresh_case known_answer]
if {[catch {
    lassign [run_script $case] code output page
    if {$code != 0} {
        error "exit code $code: $output"
    }
    expect_lines $page {
        "| pad_cap_p: PADP at 1 GHz | at most 150 fF | 116 (vcm=0.9) | 119 (vcm=1.3) | 122.5 (vcm=1.3) | 109 (vcm=1.3) | met | extracted core | despadrx 1a2b3c4 |"
        "| dcd | at most 3 % | 0.5 (vcm=1.3) | 3.2 (vcm=0.9) | 0.07 (vcm=1.3) | 0.22 (vcm=1.3) | missed | extracted core |"
        "| stage1_tail_margin | at least 0.05 V | 0.1 (vcm=1.3) | 0.12 (vcm=0.9) | 0.18 (vcm=0.9) | 0.16 (vcm=0.9) | met | schematic |"
        "| clkout_leak_test | -0.1 to 0.1 V | -0.05 | 0.02 | -0.09 | 0.0001 | met | extracted core |"
        "| offset_sigma | at most 3 mV | 1.528 (sigma of 3 samples) |  |  |  | met |"
        "| model_delay | at most 10 % | 2.4 | 3.1 | 2 | 1.5 | met | model against extracted core |"
        "| logic_bench | at most 0 | not run | not run | not run | not run | open (pending) | not run |  |"
        "| duty_sigma | at most 0.8 % | 0.9 (sigma of 3 samples) |  |  |  | missed (stretch) |"
        "| core_pad_cap_p | at most 150 fF | 108.7 (vcm=1.3) | not run | not run | not run | met | extracted core | despadrx_core |"
        "| tt | 1.1 V | 32.00 | 3.200 | 10.00 | `r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po` (9.60 mV) |"
        "| ss_hot | 1.3 V | 26.00 | 2.600 | 10.00 |"
        "| tt, 3 mismatch samples | 1.1 V | | | 2.50 to 7.50 | |"
        "is 67.20 x 76.40 um (5134 um2)"
        "# datasheet test page"
    }
    expect_lines $output {
        "pad capacitance at ss_hot: 3 points, PADP 122.5 fF at 1 GHz"
        "HBM at ss_hot: positive zap gate peak 3.440 V"
        "offset over 3 samples: mean -0.1667, sigma 1.6073"
        "duty over 3 samples: mean 50.1667, sigma 0.7638"
        "delay at ss_hot: transistors 655 ps, model 642 ps"
        "delay at ff_hot: transistors 390 ps, model 384 ps"
        "row logic_bench: not run"
    }
} message]} {
    report known_answer $message
} else {
    report known_answer ""
}

# Check that a bad input fails, names what failed and leaves the rest written
proc expect_failure {case edit what pattern} {
    puts "case: $case"
    set case_folder [fresh_case $case]
    if {[catch {
        uplevel #0 [list apply [list {case} $edit] $case_folder]
        lassign [run_script $case_folder] code output page
        if {$code == 0} {
            error "exit code 0"
        }
        if {![regexp -line "^datasheet: error: ${what}: .*$pattern" $output]} {
            error "no error about $what matching '$pattern' in: $output"
        }
        if {$what ne "run" && $what ne "spec table" && [string first "| pad_cap_p: PADP at 1 GHz |" $page] < 0} {
            error "the spec table was not written"
        }
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

expect_failure missing_model {file delete -force $case/run/spec/model} \
    "delay of the model and of the transistors over the four corners plot" "holds no model bench"
expect_failure missing_delay_figure {edit_file $case/run/spec/model/ss_cold/run.log "delay_model_ps = 592\n" ""} \
    "delay of the model and of the transistors over the four corners plot" "printed no delay_model_ps"
expect_failure missing_report {file delete $case/run/report.json} "run" "no file .*report.json"
expect_failure garbled_report {edit_file $case/run/report.json "\"checks\"" "\"check\""} "run" "no spec check"
expect_failure garbled_value {edit_file $case/run/spec/values.csv "tt vcm=0.9,116.0" "tt vcm=0.9,n/a"} \
    "run" "'n/a' is not a number"
expect_failure unknown_corner {edit_file $case/run/spec/values.csv "ss_hot,3.44" "ss_warm,3.44"} \
    "run" "names no corner"
expect_failure garbled_sweep {edit_file $case/run/spec/cpad/ss_hot_vcm_1.3/cpad_sweep.txt "3.0000000000e+09  1.0000000000e+02" "3.0000000000e+09  nan"} \
    "pad capacitance of both pads from 100 MHz to 3 GHz, common mode 1.3 V plot" "'nan' is not a number"
expect_failure sweep_off_by_two {edit_file $case/run/spec/cpad/ss_hot_vcm_1.3/run.log "cpad_p_ff = 122.5" "cpad_p_ff = 245.0"} \
    "pad capacitance of both pads from 100 MHz to 3 GHz, common mode 1.3 V plot" "does not meet cpad_p_ff"
expect_failure two_offsets {edit_file $case/run/spec/offset/tt_sample_2/run.log "vos_mv = -2.0" "vos_mv = -2.0\nvos_mv = 2.0"} \
    "offset .offset bench. and duty cycle .clock bench. of 30 mismatch samples plot" "printed vos_mv 2 times"
expect_failure missing_jitter {edit_file $case/run/spec/clock/tt_sample_2/run.log "jitter_fs" "jitter"} \
    "noise estimate" "printed no jitter_fs"
expect_failure missing_pads_file {file delete $case/run/spec/clock/tt/clock_pads.txt} \
    "both pads and CLKOUT over three cycles, 250 MHz, common mode 1.1 V plot" "no file"
expect_failure no_markers {edit_file $case/datasheet.md "<!-- end noise estimate -->" ""} \
    "noise estimate" "no single pair of markers"

file delete -force $folder
puts "[expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]"
exit [expr {$failures > 0}]
