#!/usr/bin/env tclsh
# Zap-path count

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set folder [scratch_folder zap_path]
set spreading tests/cases/zap_esd_network.spice

# Run the count and return its figures, or raise its error
proc count_paths {gds args} {
    global env folder
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set log [file join $folder stderr.txt]
    if {[catch {exec $env(PYTHON_EXE) scripts/zap_path.py $gds {*}$args 2> $log} output]} {
        set handle [open $log]
        set messages [read $handle]
        close $handle
        set line [lindex [regexp -inline -line {^zap_path: error:.*$} $messages] 0]
        error [expr {$line ne "" ? $line : "zap_path failed: $output $messages"}]
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)(  # .*)?$} $line -> name value note]} {
            error "unparsed line from zap_path: $line"
        }
        dict set figures $name $value
        dict set figures $name.note $note
    }
    if {[dict size $figures] == 0} {
        error "zap_path printed no figure"
    }
    return $figures
}

# Count the case's one upper path
proc count_case {variant args} {
    global env folder spreading
    set gds [file join $folder $variant.gds]
    exec $env(PYTHON_EXE) tests/cases/zap_layout.py $gds $variant
    return [count_paths $gds --pads P --paths upper --esd-network $spreading {*}$args]
}

proc expect_share {figures name expected share} {
    expect $figures $name $expected [expr {abs($expected) * $share}]
}

# Kit figures at a corner, counted from ngspice's tnom of 27 C
proc kit {name corner temperature} {
    set table {
        licon_p {600 789 5.250e-4 3.544e-6}
        licon_n {182 296.1 2.254e-4 -1.038e-6}
        mcon {9.3 18.61 1.067e-3 -5.324e-6}
        via1 {4.5 11.85 1.081e-3 -1.903e-7}
        met1 {0.124 0.143 3.179e-3 3.094e-7}
        met2 {0.124 0.143 3.161e-3 -7.272e-7}
    }
    lassign [dict get $table $name] typical high tc1 tc2
    set delta [expr {$temperature - 27.0}]
    set value [expr {$corner eq "typical" ? $typical : $high}]
    return [expr {$value * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# The case by hand: cut groups in series, met1 and met2 squares from the strip lengths
proc hand_ohm {corner temperature} {
    set cuts {licon_p {6 4} licon_n {3 2} mcon {6 3 4 2} via1 {2 6}}
    set total 0.0
    dict for {kind groups} $cuts {
        foreach count $groups {
            set total [expr {$total + [kit $kind $corner $temperature] / $count}]
        }
    }
    return [expr {$total + 21.75 * [kit met1 $corner $temperature] + 7.75 * [kit met2 $corner $temperature]}]
}

puts "case: hand_count"
if {[catch {
    set figures [count_case basic]

    # Count every cut group, each one column sharing its current evenly
    foreach {name count} {
        padp_upper_padp_licon_p 6 padp_upper_padp_mcon 6
        padp_upper_mupp_licon_n 3 padp_upper_mupp_licon_p 4 padp_upper_mupp_mcon 7 padp_upper_mupp_via1 8
        padp_upper_vdd_esdp_licon_n 2 padp_upper_vdd_esdp_mcon 2
        padp_upper_licon_p 10 padp_upper_licon_n 5 padp_upper_mcon 15 padp_upper_via1 8
    } {
        expect $figures ${name}_cuts $count 0
    }
    foreach {name equivalent} {
        padp_upper_padp_licon_p 6 padp_upper_mupp_licon_n 3 padp_upper_mupp_licon_p 4
        padp_upper_mupp_mcon 1.7143 padp_upper_mupp_via1 1.5 padp_upper_vdd_esdp_licon_n 2
        padp_upper_licon_p 2.4 padp_upper_licon_n 1.2 padp_upper_mcon 0.8 padp_upper_via1 1.5
    } {
        expect_share $figures ${name}_equivalent $equivalent 0.002
    }

    # Hold the squares to the strip lengths, which leave out the crowding at the cuts
    foreach {name squares} {
        padp_upper_padp_met1 9.83 padp_upper_mupp_met1 7.34 padp_upper_mupp_met2 7.75
        padp_upper_vdd_esdp_met1 4.58 padp_upper_met1 21.75 padp_upper_met2 7.75
    } {
        expect_share $figures ${name}_squares $squares 0.06
    }

    # Resistance at the three corners, with and without the diodes' spreading
    expect $figures padp_upper_spreading_ohm 1.5 1e-6
    foreach {corner process temperature} {typical_27c typical 27 high_27c high 27 high_105c high 105} {
        set hand [hand_ohm $process $temperature]
        expect_share $figures padp_upper_counted_ohm_$corner $hand 0.005
        expect_share $figures padp_upper_total_ohm_$corner [expr {$hand + 1.5}] 0.005
    }

    # 1.33 A: 2 vias a group at worst, a 1 um met2 strip at worst
    expect $figures padp_upper_via1_max_ma 665 0.5
    expect $figures padp_upper_padp_licon_p_max_ma 221.67 0.5
    expect $figures padp_upper_licon_n_max_ma 665 0.5
    expect_share $figures padp_upper_mupp_met2_peak_ma_cm2 369.44 0.005
    expect_share $figures padp_upper_padp_met1_peak_ma_cm2 184.72 0.005
    expect_share $figures padp_upper_peak_ma_cm2 369.44 0.005
    if {![string match "*over 25 MA/cm2*" [dict get $figures padp_upper_mupp_met2_peak_ma_cm2.note]]} {
        error "the met2 peak is not marked over 25 MA/cm2"
    }
} message]} {
    report hand_count $message
} else {
    report hand_count ""
}

# Find the worst cut group and strip whichever comes first
puts "case: worst_in_both_orders"
if {[catch {
    set first [count_case basic]
    set last [count_case reversed]
    foreach figures [list $first $last] order {narrow_first narrow_last} {
        puts "  $order"
        expect $figures padp_upper_mupp_via1_max_ma 665 0.5
        expect_share $figures padp_upper_mupp_met2_peak_ma_cm2 369.44 0.005
    }
    expect_value counted_ohm_reversed [figure $last padp_upper_counted_ohm_typical_27c] \
        [figure $first padp_upper_counted_ohm_typical_27c] 0.5
} message]} {
    report worst_in_both_orders $message
} else {
    report worst_in_both_orders ""
}

# Refuse layouts that can't be counted
foreach {case variant pattern} {
    missing_label no_label {no port label VDD_ESDP}
    diode_twice twice {D1 of pad P .* found 2 times}
    open_path open {does not connect to port MUPP}
} {
    puts "case: $case"
    expect_error $case $pattern {count_case $variant}
}
foreach case {missing_gds garbled_gds} {
    puts "case: $case"
    set gds [bad_gds $folder $case]
    expect_error $case {zap_path: error: (no GDS|cannot read)} {count_paths $gds}
}

# Read a generated netlist's elements in order: kind, count and value
proc netlist_elements {path} {
    set kinds {mrcp licon_p mrcn licon_n mrcl1 mcon mrcvia via1 mrcvia2 via2 mrcvia3 via3
        sky130_fd_pr__res_generic_l1 li sky130_fd_pr__res_generic_m1 met1
        sky130_fd_pr__res_generic_m2 met2 sky130_fd_pr__res_generic_m3 met3
        sky130_fd_pr__res_generic_m4 met4}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {^\* [^\n]*\n\* Generated by scripts/zap_path.py from the core's GDS} $text]} {
        error "$path does not say in its first lines that scripts/zap_path.py generated it"
    }
    set elements {}
    foreach line [split $text "\n"] {
        if {[regexp {^R\S+ \S+ \S+ (mrc\w+) m=(\S+) \$ (\d+) } $line -> model value count]} {
            lappend elements [list [dict get $kinds $model] $count $value]
        } elseif {[regexp {^R\S+ \S+ \S+ (sky130\w+) w=100 l=(\S+) } $line -> model length]} {
            lappend elements [list [dict get $kinds $model] - [expr {$length / 100.0}]]
        } elseif {[regexp {^R} $line]} {
            error "unparsed element: $line"
        }
    }
    return [list $text $elements]
}

# The same from the report of one path, segment by segment
proc report_elements {figures prefix} {
    set elements {}
    foreach name [dict keys $figures] {
        if {[regexp "^${prefix}_(\\w+?)_(licon_p|licon_n|mcon|via\\d)_equivalent\$" $name -> segment kind]} {
            lappend elements [list $kind [dict get $figures ${prefix}_${segment}_${kind}_cuts] [dict get $figures $name]]
        } elseif {[regexp "^${prefix}_(\\w+?)_(li|met\\d)_squares\$" $name -> segment kind]} {
            lappend elements [list $kind - [dict get $figures $name]]
        }
    }
    return $elements
}

puts "case: netlist_counts"
if {[catch {
    set netlist [file join $folder case.spice]
    set figures [count_case basic --netlist $netlist]
    lassign [netlist_elements $netlist] text written
    set printed [report_elements $figures padp_upper]
    if {[llength $written] != [llength $printed] || [llength $written] == 0} {
        error "[llength $written] elements written, [llength $printed] in the report"
    }
    foreach element $written line $printed {
        lassign $element kind count value
        lassign $line printed_kind printed_count printed_value
        if {$kind ne $printed_kind || $count ne $printed_count || abs($value - $printed_value) > 1e-4 * $printed_value} {
            error "netlist has $element where the report has $line"
        }
    }
    puts "  [llength $written] elements agree with the report"
    if {![regexp {\.subckt zap_path UPPER_P LOWER_P UPPER_N LOWER_N SEC_UP SEC_DOWN VDD VSS\n} $text]} {
        error "no zap_path subcircuit with its pins in order"
    }
    if {![regexp -line {^Rupper_p_\S+ UPPER_P } $text] || ![regexp -line {^Rupper_p_\S+ \S+ VDD } $text]} {
        error "the upper path of pad P does not run from UPPER_P to VDD"
    }
} message]} {
    report netlist_counts $message
} else {
    report netlist_counts ""
}

# Count the drawn core once for the committed netlist and the simulation
set core_gds build/layout/core.gds
set core_netlist [file join $folder core_zap_path.spice]
puts "case: committed_netlist"
if {[catch {
    if {![file isfile $core_gds]} {
        error "$core_gds is missing; make layout writes it"
    }
    set core [count_paths $core_gds --netlist $core_netlist]
    set contents {}
    foreach file [list circuits/zap_path.spice $core_netlist] {
        set handle [open $file]
        lappend contents [read $handle]
        close $handle
    }
    if {[lindex $contents 0] ne [lindex $contents 1]} {
        error "circuits/zap_path.spice differs from what scripts/zap_path.py writes from $core_gds; run make zap"
    }
    puts "  circuits/zap_path.spice is what the script writes from $core_gds"
} message]} {
    report committed_netlist $message
} else {
    report committed_netlist ""
}

# Write a deck that measures every path of a generated netlist, 1 A into each pin
proc zap_deck {path header netlist} {
    set lines [list "* zap-path block" {*}$header ".include $netlist" \
        "Xzap upper_p lower_p upper_n lower_n secondary_up secondary_down 0 0 zap_path"]
    set control {}
    foreach path_name {upper_p lower_p upper_n lower_n secondary_up secondary_down} {
        lappend lines "I$path_name 0 $path_name 1"
        lappend control "let ${path_name}_ohm = v($path_name)" "echo \"${path_name}_ohm = \$&${path_name}_ohm\""
    }
    set handle [open $path w]
    puts $handle [join [list {*}$lines ".control" "set num_threads=1" "op" {*}$control ".endc" ".end"] "\n"]
    close $handle
}

puts "case: netlist_in_ngspice"
if {[catch {
    if {![info exists core]} {
        error "no count of the drawn core"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set kit $env(PDK_ROOT)/sky130A/libs.tech/combined

    # Find the pad whose path each subcircuit holds
    set chosen [dict create]
    set handle [open $core_netlist]
    set written [read $handle]
    close $handle
    foreach {line words pad} [regexp -all -inline -line {^\* (secondary .+) path of pad ([PN]),} $written] {
        dict set chosen [string map {" " _} $words] [string tolower $pad]
    }

    # Set the models as signoff does: tt, and ss with high resistors at 105 C
    set high {}
    foreach line {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
            ".param process_mc_factor=1" ".param mismatch_factor=1"} {
        lappend high $line
    }
    foreach file {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
            continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
            continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice
            rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice} {
        lappend high ".include $kit/$file"
    }
    set init [file join $folder spice]
    file mkdir $init
    set handle [open [file join $init .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set env(SPICE_USERINIT_DIR) $init

    foreach {corner header} [list typical_27c [list ".lib $kit/sky130.lib.spice tt" ".temp 27"] \
            high_105c [list {*}$high ".temp 105"]] {
        set deck [file join $folder zap_$corner.sp]
        zap_deck $deck $header [file normalize $core_netlist]
        if {[catch {exec ngspice -b $deck 2>@1} output]} {
            error "ngspice failed at $corner: [lindex [split $output \n] end]"
        }
        foreach {path_name kind pad} {upper_p upper p lower_p lower p upper_n upper n lower_n lower n
                secondary_up secondary_up - secondary_down secondary_down -} {
            if {![regexp -line "^${path_name}_ohm = (\\S+)\$" $output -> simulated]} {
                error "ngspice printed no ${path_name}_ohm at $corner"
            }
            if {$pad eq "-"} {
                if {![dict exists $chosen $kind]} {
                    error "the netlist names no pad for the $kind path"
                }
                set pad [dict get $chosen $kind]
            }
            set counted [figure $core pad${pad}_${kind}_counted_ohm_$corner]
            puts [format "  %s, pad %s, %s: simulated %.4g ohm, counted %.4g ohm" $kind \
                [string toupper $pad] $corner $simulated $counted]
            if {abs($simulated - $counted) > 0.02 * $counted} {
                error "$kind at $corner: ngspice gives $simulated ohm against the count's $counted"
            }
        }
    }
} message]} {
    report netlist_in_ngspice $message
} else {
    report netlist_in_ngspice ""
}

file delete -force $folder
exit [expr {$failures > 0}]
