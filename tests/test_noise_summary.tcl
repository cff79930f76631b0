# Noise summary tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts noise_summary.tcl]
set tclsh [info nameofexecutable]
source [file join $root tests common.tcl]

set folder [scratch_folder noise_summary_test]
set summary [file join $folder clock_noise.txt]
puts "running $script in $folder"

# Write a summary as ngspice prints the integrated noise plot
proc write_summary {lines} {
    set channel [open $::summary w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run the script and return its exit code, answer and messages
proc summarise {{path ""}} {
    if {$path eq ""} {
        set path $::summary
    }
    set out_file [file join $::folder stdout.txt]
    set err_file [file join $::folder stderr.txt]
    set code 0
    if {[catch {exec $::tclsh $::script $path > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    foreach name {output errors} file [list $out_file $err_file] {
        set channel [open $file r]
        set $name [string trim [read $channel]]
        close $channel
    }
    return [list $code $output $errors]
}

proc expect_answer {case device microvolts} {
    lassign [summarise] code output errors
    if {$code != 0} {
        report $case "exit code $code: [string trim $errors]"
    } elseif {$output ne "$device $microvolts"} {
        report $case "printed '$output', expected '$device $microvolts'"
    } else {
        report $case ""
    }
}

proc expect_failure {case {path ""}} {
    lassign [summarise $path] code output errors
    if {$code == 0} {
        report $case "exit code 0, printed '$output'"
    } elseif {$output ne ""} {
        report $case "printed '$output' on failure"
    } elseif {![string match "*noise_summary: error:*" $errors]} {
        report $case "no clear error: [string trim $errors]"
    } else {
        report $case ""
    }
}

# A resistor, its thermal generator and a transistor with its generators
set resistor {
    "onoise_total_r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po = 9.6331620306e-03"
    "onoise_total_r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po_thermal = 9.6331620306e-03"
}
set transistor {
    "onoise_total.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt = 6.9023957656e-03"
    "onoise_total.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt.id = 6.5000000000e-03"
    "onoise_total.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.2000000000e-03"
}
set totals {
    "inoise_total = 9.3543282504e-02"
    "inoise_total.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt = 9.0e-01"
    "onoise_total = 3.2145200000e-02"
}

puts "case: resistor largest, listed first and last"
write_summary [concat $totals $resistor $transistor]
expect_answer resistor_first r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po 9633
write_summary [concat $transistor $resistor $totals]
expect_answer resistor_last r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po 9633

puts "case: transistor largest, listed first and last"
set louder [string map {9.6331620306e-03 4.1e-03} $resistor]
write_summary [concat $totals $transistor $louder]
expect_answer transistor_first m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt 6902
write_summary [concat $louder $transistor $totals]
expect_answer transistor_last m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt 6902

puts "case: generator listed before its device"
write_summary [concat $totals [lreverse $resistor]]
expect_answer generator_first r.xdut.xcore.x30.rsky130_fd_pr__res_generic_po 9633

puts "case: missing and garbled summaries"
file delete $summary
expect_failure missing_file
write_summary {}
expect_failure empty_file
write_summary [concat $totals $resistor {"Error: no such vector"}]
expect_failure text_line
write_summary [concat $totals {"onoise_total_rpadp = nan"}]
expect_failure not_a_number
write_summary [concat [lrange $totals 0 1] $resistor]
expect_failure no_total
write_summary $totals
expect_failure no_device
write_summary [concat {"onoise_total = 1.0e-03"} $resistor]
expect_failure above_total

file delete -force $folder
puts "[expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]"
exit [expr {$failures > 0}]
