# Decoder netlist against its RTL

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]

set folder [scratch_folder decoder_equivalence]
puts "comparing rtl/mode_decoder.sv with circuits/mode_decoder.spice in $folder"

set vdd 1.8
set codes {00 01 10 11}
set outputs {rx_en rx_en_b in_sw_en in_sw_en_b out_sw_en out_sw_en_b}

# Read a voltage as a bit, which must lie within 10 % of the supply from a rail
proc level {name volts} {
    global vdd
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $volts]} {
        error "$name is not a number: '$volts'"
    }
    if {abs($volts - $vdd) <= 0.1 * $vdd} {
        return 1
    }
    if {abs($volts) <= 0.1 * $vdd} {
        return 0
    }
    error [format "%s is %.3f V, not within 10 %% of a rail" $name $volts]
}

proc need_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
}

proc need_program {name} {
    unset -nocomplain ::auto_execs
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH"
    }
}

# Simulate the netlist at every code in one operating point and return its levels
proc netlist_levels {netlist name} {
    global env folder vdd codes outputs
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    foreach path [list $netlist $library $cells] {
        need_file $path
    }
    need_program ngspice

    # find the decoder's ports, joining continuation lines
    set channel [open $netlist r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+mode_decoder\s+([^\n$]*)} $text -> ports]} {
        error "$netlist has no subcircuit mode_decoder"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set expected [lsort [concat TM0 TM1 VDD VSS [string toupper $outputs]]]
    if {[lsort [string toupper $ports]] ne $expected} {
        error "mode_decoder has ports $ports, expected [join $expected { }]"
    }

    # one decoder for each code, wired by port name
    set lines [list "* mode decoder at every code" \
        ".lib $library tt" ".include $cells" ".include $netlist" \
        "Vsupply vdd 0 $vdd" "Vhigh high 0 $vdd" "Vlow low 0 0"]
    set probes {}
    foreach code $codes {
        set nodes {}
        foreach port $ports {
            switch -- [string toupper $port] {
                TM1 { lappend nodes [expr {[string index $code 0] ? "high" : "low"}] }
                TM0 { lappend nodes [expr {[string index $code 1] ? "high" : "low"}] }
                VDD { lappend nodes vdd }
                VSS { lappend nodes 0 }
                default {
                    lappend nodes [string tolower $port]_$code
                    lappend probes "v([string tolower $port]_$code)"
                }
            }
        }
        lappend lines "Xcode$code [join $nodes { }] mode_decoder"
    }
    lappend lines ".control" "set num_threads=1" "op" "print [join $probes { }]" ".endc" ".end"
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    # run it and refuse any error
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status != 0} {
        error "ngspice failed on $deck: [string range $log 0 400]"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported on $deck: $line"
        }
    }

    # read exactly one voltage for every output at every code
    set levels [dict create]
    foreach code $codes {
        foreach output $outputs {
            set found [regexp -all -inline -line "^v\\(${output}_$code\\)\\s*=\\s*(\\S+)\\s*\$" $log]
            if {[llength $found] != 2} {
                error "ngspice printed [expr {[llength $found] / 2}] values of $output at code $code"
            }
            dict set levels $code $output [level "$output at code $code" [lindex $found 1]]
        }
    }
    return $levels
}

# Run the RTL in Icarus at every code and return its levels
proc rtl_levels {rtl name} {
    global root folder codes outputs
    set bench [file join $root tests cases mode_decoder_codes_tb.sv]
    foreach path [list $rtl $bench] {
        need_file $path
    }
    need_program iverilog
    need_program vvp

    set binary [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -s mode_decoder_codes_tb -o $binary $bench $rtl 2>@1} message]} {
        error "iverilog failed on $rtl: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} log]} {
        error "vvp failed on $rtl: $log"
    }

    set levels [dict create]
    foreach code $codes {
        set found [regexp -all -inline -line "^code $code (.*)\$" $log]
        if {[llength $found] != 2} {
            error "the RTL run printed [expr {[llength $found] / 2}] lines for code $code"
        }
        foreach output $outputs {
            if {![regexp "(^| )$output=(\\S+)" [lindex $found 1] -> - value]} {
                error "the RTL run printed no $output at code $code"
            }
            if {$value ne "0" && $value ne "1"} {
                error "$output is $value at code $code in the RTL"
            }
            dict set levels $code $output $value
        }
    }
    return $levels
}

# List the outputs that differ at one code
proc differences {netlist rtl code} {
    global outputs
    set different {}
    foreach output $outputs {
        set circuit [dict get $netlist $code $output]
        set logic [dict get $rtl $code $output]
        if {$circuit ne $logic} {
            lappend different "$output is $circuit in the netlist and $logic in the RTL"
        }
    }
    return $different
}


# Compare the committed netlist and RTL at every code
puts "simulating the netlist in ngspice and the RTL in Icarus"
set netlist ""
set rtl ""
if {[catch {
    set netlist [netlist_levels [file join $root circuits mode_decoder.spice] decoder]
    set rtl [rtl_levels [file join $root rtl mode_decoder.sv] decoder]
} message]} {
    foreach code $codes {
        report code_$code $message
    }
} else {
    foreach code $codes {
        puts "  code $code: netlist [dict values [dict get $netlist $code]], RTL [dict values [dict get $rtl $code]]"
        report code_$code [join [differences $netlist $rtl $code] ", "]
    }
}

# Decode the input switches from TM1 in a copy, which must differ at 01 and 10 alone
puts "case: wrong_rtl"
if {[catch {
    if {$netlist eq ""} {
        error "the netlist could not be simulated"
    }
    set channel [open [file join $root rtl mode_decoder.sv] r]
    set text [read $channel]
    close $channel
    if {[regsub -line {^(\s*assign\s+in_sw_en\s*=)[^;]*;} $text {\1 tm1 \& ~tm0;} text] != 1} {
        error "no single in_sw_en assignment in rtl/mode_decoder.sv"
    }
    set wrong [file join $folder mode_decoder_wrong.sv]
    set channel [open $wrong w]
    puts -nonewline $channel $text
    close $channel

    set caught {}
    foreach code $codes {
        if {[llength [differences $netlist [rtl_levels $wrong wrong] $code]] > 0} {
            lappend caught $code
        }
    }
    if {$caught ne {01 10}} {
        error "mismatches at codes '$caught', expected at 01 and 10"
    }
    puts "  mismatches at codes $caught"
} message]} {
    report wrong_rtl $message
} else {
    report wrong_rtl ""
}

# Refuse a missing file, a missing simulator, a mid-rail output and an undriven output
expect_error missing_netlist {no file} {
    netlist_levels [file join $folder absent.spice] absent
}
expect_error missing_rtl {no file} {
    rtl_levels [file join $folder absent.sv] absent
}

set saved_path $env(PATH)
set env(PATH) [file join $folder empty]
file mkdir $env(PATH)
expect_error no_ngspice {ngspice is not on the PATH} {
    netlist_levels [file join $root circuits mode_decoder.spice] no_ngspice
}
expect_error no_iverilog {iverilog is not on the PATH} {
    rtl_levels [file join $root rtl mode_decoder.sv] no_iverilog
}
set env(PATH) $saved_path

set channel [open [file join $root circuits mode_decoder.spice] r]
set text [read $channel]
close $channel
set divider "Rpull_up VDD OUT_SW_EN 10k\nRpull_down OUT_SW_EN VSS 10k"
if {[regsub -line {^Xout_sw_en .*$} $text $divider text] != 1} {
    report mid_rail_output "no single Xout_sw_en line in circuits/mode_decoder.spice"
} else {
    set channel [open [file join $folder mode_decoder_mid_rail.spice] w]
    puts -nonewline $channel $text
    close $channel
    expect_error mid_rail_output {out_sw_en at code 00 is 0.900 V, not within 10 % of a rail} {
        netlist_levels [file join $folder mode_decoder_mid_rail.spice] mid_rail
    }
}

set channel [open [file join $root rtl mode_decoder.sv] r]
set text [read $channel]
close $channel
if {[regsub -line {^\s*assign\s+rx_en_b\s*=.*$} $text "" text] != 1} {
    report undriven_output "no single rx_en_b assignment in rtl/mode_decoder.sv"
} else {
    set channel [open [file join $folder mode_decoder_undriven.sv] w]
    puts -nonewline $channel $text
    close $channel
    expect_error undriven_output {rx_en_b is [xz] at code 00} {
        rtl_levels [file join $folder mode_decoder_undriven.sv] undriven
    }
}

file delete -force $folder
exit [expr {$failures > 0}]
