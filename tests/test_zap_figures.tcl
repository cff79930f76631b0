#!/usr/bin/env tclsh
# Zap figure measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set stamp [clock milliseconds]
set folder [scratch_folder zap_figures_test]

# Worked answers of the case deck's strong and weak sides
set known [dict create \
    vgs_v 2.8 vgd_v 4.1 vgb_v 3.2 vpair_v 4.1 \
    vrev_stack_v 12 vrev_sec_v 3.1 vreverse_v 12 vrev_stacks_v 19.5 vss_sec_min_v -2.0 vss_sec_max_v 0.1]

# The secondary up diode's 2.6 V against its made-up 2 V breakdown tops the stack diodes' 12 V
# against 10 V, and the strong side's lower stack takes 19.5 V against twice 10 V.
set known_pct [dict create vreverse_pct 130 vstack_pct 97.5]
set strong_mdn [dict create min_v -4.5 max_v 8]
set weak_mdn [dict create min_v -0.3 max_v 0.2]
set wells [dict create d1_pw 3 d12_dn -5 d3_pw 0.5 d3_dn -0.1 d4_dn 40]
set figures_against_vss {vgb_v vpair_v vss_sec_min_v vss_sec_max_v mdnp_min_v mdnp_max_v mdnn_min_v mdnn_max_v}

# Check every figure of one part against the worked answers
proc expect_part {figures zap strong weak well_scales current} {
    foreach {name value} $::known {
        expect $figures [string map [list _v _${zap}_v] $name] $value 1e-3
    }
    foreach {name value} $::known_pct {
        expect $figures [string map [list _pct _${zap}_pct] $name] $value 1e-2
    }
    foreach {side mdn} [list p $strong n $weak] {
        foreach {name value} $mdn {
            expect $figures mdn${side}_[string map [list _v _${zap}_v] $name] $value 1e-3
        }
    }
    foreach side {p n} scale $well_scales {
        foreach {junction value} $::wells {
            expect $figures iwell_${side}_${junction}_${zap}_ma [expr {$value * $scale}] 1e-3
        }
    }
    expect $figures ipeak_${zap}_a $current 1e-3
}

# Run the case deck, which needs no kit
puts "case: case_deck"
set figures [dict create]
set output ""
if {[catch {
    set handle [open [file join $root tests cases zap_figures.sp]]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set deck [file join $folder zap_figures.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "the case deck printed no figure"
    }
} message]} {
    report case_deck $message
} else {
    report case_deck ""
}

# Part a has the strong P side and VSS on the ground; part b the strong N side, VSS 2 V below
# the ground and a negative zap current
foreach {case zap strong weak scales current network} [list \
        strong_p a $strong_mdn $weak_mdn {1 2} 1.2 xesdp \
        strong_n b $weak_mdn $strong_mdn {2 1} -1.3 xesdn] {
    puts "case: $case"
    if {[catch {
        expect_part $figures $zap $strong $weak $scales $current
        if {![regexp -line "^zap_figures_case: zap $zap, worst stack diode $network\\.xd4\$" $output]} {
            error "worst stack diode of part $zap is not $network.xd4"
        }
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

# A part that is not there leaves every figure unset
puts "case: part_missing"
if {[catch {
    set names [lsearch -all -inline -regexp [dict keys $figures] {_missing_}]
    if {[llength $names] != 27} {
        error "[llength $names] figures of the missing part, expected 27"
    }
    foreach name $names {
        if {abs([figure $figures $name]) <= 1e29} {
            error "$name = [dict get $figures $name] although the part is not there"
        }
    }
    puts "  every figure of the missing part is unset"
} message]} {
    report part_missing $message
} else {
    report part_missing ""
}

# A VSS waveform of the wrong length leaves every figure against VSS unset, and no other
puts "case: vss_garbled"
if {[catch {
    if {![regexp -line {^zap_figures_case: zap garbled, vss_part has 3 values$} $output]} {
        error "no line naming the garbled VSS waveform"
    }
    foreach name $figures_against_vss {
        set garbled [string map [list _v _garbled_v] $name]
        if {abs([figure $figures $garbled]) <= 1e29} {
            error "$garbled = [dict get $figures $garbled] from a garbled VSS waveform"
        }
    }
    foreach name {vgs_v vgd_v vreverse_v} {
        expect $figures [string map [list _v _garbled_v] $name] [dict get $known $name] 1e-3
    }
} message]} {
    report vss_garbled $message
} else {
    report vss_garbled ""
}

# Aim each bench's zap figures at parts that are not there, which must void the run
set settings [dict create corner tt temp 27 vdd 1.8 folder $folder]
foreach {bench first zap anchor} [list \
    hbm pos_p "  set dut = x{\$zap}\n  source $root/benches/zap_figures.ctl" \
        "  set dut = xmissing_{\$zap}\n  source $root/benches/zap_figures.ctl" \
    hbm_pins pos_vdd "  set dut = x{\$zap}\n  let vss_part" "  set dut = xmissing_{\$zap}\n  let vss_part"] {
    set case ${bench}_part_missing
    puts "case: $case"
    if {[catch {
        dict set settings bench [file join $root benches $bench.sp]
        dict set settings replace [list $zap $anchor]
        lassign [run_bench $settings $case {}] code figures_run supply run_output
        if {[dict exists $figures_run vpair_max_v] || [dict exists $figures_run vpair_${first}_v]} {
            error "printed zap figures"
        }
        if {![regexp -line "^$bench: measure vpair_${first}_v failed" $run_output]} {
            error "no failure line for vpair_${first}_v"
        }
        puts "  no zap figure printed, vpair_${first}_v named as failed"
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

# Read the breakdown from a diode that is not there, which must void the run
foreach {bench first} {hbm pos_p hbm_pins pos_vdd} {
    set case ${bench}_breakdown_missing
    puts "case: $case"
    if {[catch {
        dict set settings bench [file join $root benches $bench.sp]
        dict set settings replace [list "x${first}.xcore.xesdp.xd1:ndiode\[bv\]" "x${first}.xcore.xesdp.xmissing:ndiode\[bv\]"]
        lassign [run_bench $settings $case {}] code figures_run supply run_output
        if {[dict exists $figures_run vreverse_max_pct] || [dict exists $figures_run vstack_max_pct]} {
            error "printed the reverse figures"
        }
        if {![regexp -line "^$bench: no diode breakdown read from the models" $run_output]} {
            error "no line naming the missing breakdown"
        }
        puts "  no reverse figure printed, the missing breakdown named"
    } message]} {
        report $case $message
    } else {
        report $case ""
    }
}

# Cut the pin-combination bench short, which must print nothing
dict unset settings replace
dict set settings bench [file join $root benches hbm_pins.sp]
check_cut_short $settings hbm_pins 10n

file delete -force $folder
puts "ran in [format %.0f [expr {([clock milliseconds] - $stamp) / 1000.0}]] s"
puts [expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]
exit [expr {$failures > 0}]
