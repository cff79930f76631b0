#!/usr/bin/env tclsh
# Zap count against the negative zap

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests common.tcl]

set bench [file join $root benches hbm.sp]
set core [file join $root build core core.spice]
set limits [file join $root signoff despadrx.limits.toml]
set corner [expr {$argc > 0 ? [lindex $argv 0] : "ss_hot"}]
set limit_pct 10.0

# Read one corner of the specification's limits file
proc read_corner {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set corner {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" "\x01"} $text] "\x01"] 1 end] {
        # stop at the next table
        set block [lindex [split $block "\["] 0]
        if {![regexp -line {^name\s*=\s*"([^"]*)"} $block -> found] || $found ne $name} {
            continue
        }
        foreach key {process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                dict set corner $key $value
            }
        }
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name has no $key in $path"
        }
    }
    return $corner
}

# List the kit's model files for a corner, as the sign-off runs include them
proc kit_models {corner} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set lines {}
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[string map {typical nom} $res].spice \
        continuous/parameters_cap_[string map {typical nom} $cap].spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_${cap}.spice rescap/res_${res}__cap_${cap}__lin.spice
    foreach file $files {
        set path [file join $library $file]
        if {![file exists $path]} {
            error "no kit model file $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Give ngspice the settings that sign-off runs start from
proc write_spiceinit {folder} {
    global env
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set env(SPICE_USERINIT_DIR) $folder
}

# Take one element line of a netlist, without its comment
proc netlist_line {path pattern} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line -nocase "^$pattern\\s.*$" $text]
    if {[llength $found] != 1} {
        error "[llength $found] lines $pattern in $path, expected one"
    }
    return [string trim [lindex [split [lindex $found 0] "\$"] 0]]
}

# Take a parameter from an element line
proc line_parameter {line name} {
    if {![regexp -nocase "\\s$name=(\\S+)" $line -> value] || ![string is double -strict $value]} {
        error "no number $name= in '$line'"
    }
    return $value
}

# Count the lower stack, the VSS rails and the pad wire with a DC deck at the corner
proc zap_count {folder corner files current} {
    set zap_path [dict get $files zap_path]
    set top [dict get $files despadrx]
    set network [dict get $files esd_network]
    if {![file exists $zap_path]} {
        error "no zap path block $zap_path"
    }

    # tie every port of the block but PADP's lower path's through 1 Gohm
    set ports [lrange [regexp -all -inline {\S+} [netlist_line $zap_path {\.subckt\s+zap_path}]] 2 end]
    set nodes {}
    set ties {}
    foreach port $ports {
        switch -nocase -- $port {
            lower_p {lappend nodes lower}
            vss {lappend nodes 0}
            default {
                lappend nodes tie_[string tolower $port]
                lappend ties "Rtie_[string tolower $port] tie_[string tolower $port] 0 1g"
            }
        }
    }
    if {[lsearch $nodes lower] < 0 || [lsearch $nodes 0] < 0} {
        error "zap_path has no LOWER_P or VSS port: $ports"
    }

    set lines [concat [list "* zap count at [dict get $corner name]"] [kit_models $corner] [list \
        ".temp [dict get $corner temp]" ".include $zap_path" \
        "Xzap $nodes zap_path" "Ilower 0 lower 1"] $ties]

    # drive 1 A through each top-level wire of the path
    foreach wire {Rvss_esd Rvss_pin Rpadp} {
        set fields [regexp -all -inline {\S+} [netlist_line $top $wire]]
        set node [string tolower $wire]
        lappend lines "$wire $node 0 [join [lrange $fields 3 end]]" "I$node 0 $node 1"
    }

    # drive the peak current through each lower diode's junction alone
    set spreading 0.0
    foreach diode {XD3 XD4} {
        set line [netlist_line $network $diode]
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 3] ne "sky130_fd_pr__diode_pw2nd_05v5"} {
            error "$diode is not a pw2nd diode: '$line'"
        }
        set area [line_parameter $line area]
        set perimeter [line_parameter $line perim]
        set spreading [expr {$spreading + double([line_parameter $line rs_int]) / $area}]
        set node [string tolower $diode]
        lappend lines "$diode $node 0 sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perimeter rs_int=0" \
            "I$node 0 $node $current"
    }

    lappend lines ".control" "set num_threads=1" "op"
    foreach node {lower rvss_esd rvss_pin rpadp xd3 xd4} {
        lappend lines "print v($node)"
    }
    lappend lines ".endc" ".end"

    # run it and read every figure
    set deck [file join $folder count.sp]
    set handle [open $deck w]
    puts $handle [join $lines "\n"]
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "count deck failed: [lindex [split $output "\n"] end]"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^v\((\w+)\) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set count [dict create spreading $spreading]
    foreach node {lower rvss_esd rvss_pin rpadp xd3 xd4} {
        dict set count $node [figure $figures $node]
    }
    return $count
}

# Compare the bench's negative zap on PADP with the count, returning prediction and difference
proc compare_zap {figures count} {
    set pad [figure $figures pad_neg_p_v]
    set current [expr {abs([figure $figures ipeak_neg_p_a])}]
    set ohms [expr {[dict get $count lower] + [dict get $count spreading] + [dict get $count rvss_esd] \
        + [dict get $count rvss_pin] + [dict get $count rpadp]}]
    set prediction [expr {-($current * $ohms + [dict get $count xd3] + [dict get $count xd4])}]
    set difference [expr {100.0 * abs($pad - $prediction) / abs($prediction)}]
    puts [format "  %.4g A through %.4g ohm (lower path %.4g, spreading %.4g, rails %.4g, pad wire %.4g)" \
        $current $ohms [dict get $count lower] [dict get $count spreading] \
        [expr {[dict get $count rvss_esd] + [dict get $count rvss_pin]}] [dict get $count rpadp]]
    puts [format "  diode drops %.4g and %.4g V, prediction %.4g V, simulated %.4g V, difference %.3g %%" \
        [dict get $count xd3] [dict get $count xd4] $prediction $pad $difference]
    return [list $prediction $pad $difference]
}

# Run the bench at the corner and compare its negative zap with the count
proc zap_case {settings files} {
    global folder corner_settings
    set case [dict get $settings case]
    lassign [run_bench $settings $case {}] code figures supply output
    if {$code != 0} {
        error "ngspice exit code $code"
    }
    if {![regexp -line {^Note: Compatibility modes selected: hs a} $output]} {
        error "ngspice did not read the sign-off settings"
    }
    set handle [open [file join $folder $case.sp]]
    set deck [read $handle]
    close $handle
    if {[string first [file join $::root circuits core.spice] $deck] >= 0} {
        error "the deck simulates the schematic core"
    }
    set count [zap_count $folder $corner_settings $files [expr {abs([figure $figures ipeak_neg_p_a])}]]
    return [compare_zap $figures $count]
}

set stamp [clock milliseconds]
set folder [scratch_folder zap_count_test]
write_spiceinit $folder
set corner_settings [read_corner $limits $corner]
dict set corner_settings name $corner
set files [dict create zap_path [file join $root circuits zap_path.spice] \
    despadrx [file join $root circuits despadrx.spice] esd_network [file join $root circuits esd_network.spice]]
set settings [dict create bench $bench temp [dict get $corner_settings temp] \
    vdd [dict get $corner_settings vdd] models [kit_models $corner_settings] folder $folder \
    swap [list [file join $root circuits core.spice] $core]]

# Count a lower path of 100 p+ and 50 n+ cuts, 9.94 ohm at tt and 105 C by hand, and D3's and D4's
# spreading of 1.5 and 0.9 ohm
puts "case: count_known_path"
if {[catch {
    set known [dict create name tt process tt temp 105]
    set count [zap_count $folder $known [dict replace $files zap_path \
        [file join $root tests cases zap_path_known.spice] \
        esd_network [file join $root tests cases zap_esd_network.spice]] 1.0]
    expect_value lower_ohm [dict get $count lower] 9.94 0.3
    expect_value spreading_ohm [dict get $count spreading] 2.4 0.01
} message]} {
    report count_known_path $message
} else {
    report count_known_path ""
}

# Compare the negative zap on the extracted core with its count
puts "case: count_matches"
if {[catch {
    if {![file exists $core]} {
        error "no extracted core $core (make extracted)"
    }
    lassign [zap_case [dict replace $settings case clean] $files] prediction pad difference
    if {$difference > $limit_pct} {
        error [format "simulated pad %.4g V is %.3g %% from the count's %.4g V (limit %g %%)" \
            $pad $difference $prediction $limit_pct]
    }
} message]} {
    report count_matches $message
} else {
    report count_matches ""
}

# Short D4's deep n-well junction to the ring, which lets the zap past the count
puts "case: well_bypass"
if {[catch {
    set wells [file join $folder esd_wells_bypass.spice]
    set handle [open [file join $root circuits esd_wells.spice]]
    set text [read $handle]
    close $handle
    if {[regsub -line -nocase {^(Rd4_sub\s+\S+\s+\S+\s+)\S+} $text {\11m} text] != 1} {
        error "no Rd4_sub line in esd_wells"
    }
    set handle [open $wells w]
    puts -nonewline $handle $text
    close $handle
    set bypass [dict replace $settings case well_bypass \
        swap [concat [dict get $settings swap] [list [file join $root circuits esd_wells.spice] $wells]]]
    lassign [zap_case $bypass $files] prediction pad difference
    if {$difference <= $limit_pct} {
        error [format "the bypass passed the comparison, %.3g %%" $difference]
    }
    if {abs($pad) >= abs($prediction)} {
        error "the bypassed pad does not fall short of the count"
    }
} message]} {
    report well_bypass $message
} else {
    report well_bypass ""
}

# A core that is not there, so the zap never runs
puts "case: core_missing"
expect_error core_missing {no pad_neg_p_v printed|no ipeak_neg_p_a printed|exit code} {
    zap_case [dict replace $settings case core_missing \
        swap [list [file join $root circuits core.spice] [file join $folder absent.spice]]] $files
}

# A transient cut short before the zap's end
puts "case: transient_cut_short"
expect_error transient_cut_short {no (pad_neg_p_v|ipeak_neg_p_a) printed} {
    lassign [run_bench [dict replace $settings case cut_short] cut_short {} 10n] code figures supply output
    if {![regexp -line {^hbm: transient stopped at } $output]} {
        error "no transient failure line"
    }
    compare_zap $figures [dict create lower 1 spreading 1 rvss_esd 1 rvss_pin 1 rpadp 1 xd3 1 xd4 1]
}

# A bench output with a garbled pad figure
puts "case: garbled_output"
expect_error garbled_output {pad_neg_p_v is not a number} {
    set handle [open [file join $root tests cases hbm_output_garbled.txt]]
    set figures [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    compare_zap $figures [dict create lower 1 spreading 1 rvss_esd 1 rvss_pin 1 rpadp 1 xd3 1 xd4 1]
}

# A count whose block is not there, and one whose diode lacks its spreading resistance
puts "case: count_inputs"
expect_error count_block_missing {no zap path block} {
    zap_count $folder $corner_settings [dict replace $files zap_path [file join $folder absent.spice]] 1.0
}
expect_error count_diode_garbled {no number rs_int=} {
    set network [file join $folder esd_network_garbled.spice]
    set handle [open [file join $root circuits esd_network.spice]]
    set text [read $handle]
    close $handle
    if {[regsub -line -nocase {^(XD4\s.*)rs_int=\S+} $text {\1} text] != 1} {
        error "no rs_int on XD4 in esd_network"
    }
    set handle [open $network w]
    puts -nonewline $handle $text
    close $handle
    zap_count $folder $corner_settings [dict replace $files esd_network $network] 1.0
}

file delete -force $folder
puts "ran in [format %.0f [expr {([clock milliseconds] - $stamp) / 1000.0}]] s"
puts [expr {$failures == 0 ? "all cases passed" : "$failures cases failed"}]
exit [expr {$failures > 0}]
