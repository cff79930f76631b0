# despadrx logic benches

namespace eval logic {}

proc logic::progress {message} {
    puts stderr "logic: $message"
}

# Compile one bench with the model and the decoder, run it, and return what it printed
proc logic::run_bench {folder top sources} {
    foreach program {iverilog vvp} {
        unset -nocomplain ::auto_execs
        if {[auto_execok $program] eq ""} {
            error "$program is not on the PATH"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            error "no file $source"
        }
    }

    set binary [file join $folder $top.vvp]
    file delete -force $binary
    progress "compiling $top"
    if {[catch {exec iverilog -g2012 -s $top -o $binary {*}$sources 2>@1} output]} {
        error "iverilog failed on $top: $output"
    }

    progress "running $top"
    set status [catch {exec vvp -n $binary 2>@1} output]
    set channel [open [file join $folder $top.log] w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        error "vvp failed on $top, see [file join $folder $top.log]: [string range $output 0 400]"
    }
    return $output
}

# Read the one count line 'NAME = N' that a bench prints at its end
proc logic::count {text name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "the bench printed no '$name' line"
    }
    if {[llength $lines] > 1} {
        error "the bench printed [llength $lines] '$name' lines"
    }
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" [lindex $lines 0] -> value]} {
        error "garbled count line: '[lindex $lines 0]'"
    }
    if {$value == 0 && [regexp -line {^\S+: FAIL } $text]} {
        error "the bench printed a failure but counted '[lindex $lines 0]'"
    }
    return $value
}

proc logic::main {} {
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set design [list [file join $root model despadrx.sv] [file join $root rtl mode_decoder.sv]]
    set bench [run_bench $folder logic_tb [concat [list [file join $root benches logic_tb.sv]] $design]]
    set reset [run_bench $folder logic_reset_tb [concat [list [file join $root benches logic_reset_tb.sv]] $design]]
    set failures [count $bench failures]
    set unknowns [count $reset unknowns]

    puts "failures = $failures"
    puts "unknowns = $unknowns"
}

# Run only when called as a script, so that the tests can source the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: error: $message"
        exit 1
    }
}
