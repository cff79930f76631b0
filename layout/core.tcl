# despadrx core layout

set root [file normalize [file join [file dirname [info script]] ..]]

# Paint a rectangle given by two corners
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw esd_network, the pad's two diode stacks, R_S and the secondary pair
namespace eval esd_network {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Size the cell
    variable width 52.0
    variable height 46.0

    # Size a stack diode about its centre
    # Five 8.5 um n+ fingers sit between six p+ bars with four licon columns
    # each, 0.27 um from a 0.59 um finger with two columns (D2, D3) and
    # 0.315 um from a 0.5 um finger with one (D1, D4 on the pad). The p-well
    # ends 0.13 um past the bars and 0.34 um past the finger ends.
    variable pitch 2.4
    variable finger_half 4.25
    variable bar_width 1.27
    variable bar_half 4.46
    variable pwell_x 6.765
    variable pwell_y 4.59
    variable ring 1.03
    variable split 0.85

    # Size the zap-path metal
    # The licons set the split, so every bar carries a sixth of the 1.33 A
    # and every finger a fifth. Each strip is eight pieces, each as wide as
    # its current at its bus end needs at 22 MA/cm2.
    # met1 takes the current from the mcons and hands it to met2 slowly, so
    # on stacked met1 and met2 it keeps about 63 % of it along the whole
    # strip, even with a via1 row every 0.32 um. On D1 and D4 a strip
    # therefore carries its current on met3 alone, over met1 and met2 islands
    # that only lift it from the mcons. The anode strips of D2 and D3 lie
    # under the rail plates and stay met1 over met2, sized for met1's share,
    # and the rails beside them narrow where they widen.
    variable zap 1.33
    variable density 0.22
    variable met1_share 0.63
    variable gap 0.14
    variable gap_met3 0.3
    variable least 0.34
    variable rail_width 0.59
    variable pieces 8
    variable island 0.95
    variable trunk 7.6
    variable bus_full 8.1
    variable bus_least 1.0

    # Paint met1 over met2 with via1 between, and met3 with via2 on top when asked
    # The vias are inset from the ends by gap. via2 keeps 0.06 um from the
    # sides, so that the via2 of two blocks side by side stays 0.2 um apart.
    proc stacked {x1 y1 x2 y2 {gap 0.1} {layers 2}} {
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        set x_low [+ [min $x1 $x2] 0.03]
        set x_high [- [max $x1 $x2] 0.03]
        set y_low [+ [min $y1 $y2] $gap]
        set y_high [- [max $y1 $y2] $gap]
        if {$x_high - $x_low >= 0.26 && $y_high - $y_low >= 0.26} {
            rect via1 $x_low $y_low $x_high $y_high
        }
        if {$layers == 3} {
            rect metal3 $x1 $y1 $x2 $y2
            if {$x_high - $x_low >= 0.34 && $y_high - $y_low >= 0.28} {
                rect via2 [+ $x_low 0.03] $y_low [- $x_high 0.03] $y_high
            }
        }
    }

    # Round a width up to 10 nm
    proc wide {value} {
        return [/ [ceil [- [* $value 100.0] 1e-6]] 100.0]
    }

    # Give the width that carries a current at the design density
    proc width_for {current kind} {
        variable density
        variable met1_share
        if {$kind eq "met3"} {
            return [/ $current [* 0.845 $density]]
        }
        return [/ [* $current $met1_share] [* 0.36 $density]]
    }

    # List a strip's pieces as {from to width}, from its far end to its bus end
    # The strip runs from y = centre - side * half to centre + side * half.
    # Bars and fingers break at the same heights, and each strip breaks
    # 75 nm past the mark, so that the corners of a strip that widens and a
    # neighbour that narrows there stay 0.15 um apart.
    proc profile {centre half side share kind} {
        variable zap
        variable finger_half
        variable pieces
        variable least
        set marks [list [- $half]]
        for {set piece 1} {$piece < $pieces} {incr piece} {
            lappend marks [+ [* $finger_half [- [/ [* 2.0 $piece] $pieces] 1]] 0.075]
        }
        lappend marks $half
        set result {}
        for {set piece 1} {$piece <= $pieces} {incr piece} {
            set from [+ $centre [* $side [lindex $marks [- $piece 1]]]]
            set to [+ $centre [* $side [lindex $marks $piece]]]
            set carried [min 1.0 [/ [+ [lindex $marks $piece] $half] [* 2.0 $half]]]
            set w [wide [max $least [width_for [* $zap $share $carried] $kind]]]
            lappend result [list $from $to $w]
        }
        return $result
    }

    # Give the narrowest piece that overlaps a span of y
    proc narrowest {pieces low high} {
        set w {}
        foreach piece $pieces {
            lassign $piece from to width
            if {[min $from $to] < $high - 1e-6 && [max $from $to] > $low + 1e-6} {
                set w [expr {$w eq "" ? $width : min($w, $width)}]
            }
        }
        return $w
    }

    # Draw rows of via1 or via2 along a strip from low to high
    # Each row is a separate cut area one cut high, so that the rows keep
    # their pitch across the piece breaks, and each is as wide as the
    # narrowest piece under it allows.
    proc via_rows {layer x low high pieces} {
        lassign [dict get {via1 {0.26 0.32 0.03} via2 {0.28 0.40 0.03}} $layer] row pitch inset
        set count [int [floor [/ [+ [- $high $low] [- $pitch $row]] $pitch]]]
        set first [- [/ [+ $low $high] 2] [/ [- [* $count $pitch] [- $pitch $row]] 2]]
        for {set k 0} {$k < $count} {incr k} {
            set bottom [+ $first [* $k $pitch]]
            set w [narrowest $pieces $bottom [+ $bottom $row]]
            if {$w eq ""} {
                continue
            }
            set w [- $w [* 2 $inset]]
            if {$w < $row - 1e-6} {
                continue
            }
            rect $layer [- $x [/ $w 2]] $bottom [+ $x [/ $w 2]] [+ $bottom $row]
        }
    }

    # Draw one strip over a finger or bar from its profile and its exit to reach
    # A stacked strip is met1 over met2 with via1 rows along its length. A
    # met3 strip sits over met1 and met2 islands, 0.95 um long and 0.14 um
    # apart, each with three mcon rows, two via1 rows and two via2 rows, so
    # that no island carries current along the strip. The mcons run 0.03 um
    # from the island ends, so that the li bridges little more than one mcon
    # space at each gap. An island is at most 0.74 um wide, which holds two
    # via2 columns and keeps its coupling to the other terminal's strips low.
    proc strip {x centre half side reach share contact kind} {
        variable finger_half
        variable island
        variable gap
        set pieces [profile $centre $half $side $share $kind]
        set end [- $half 0.06]
        set w [lindex $pieces end 2]
        set near [+ $centre [* $side $half]]
        set exit [list $near $reach $w]
        if {$kind eq "met3"} {
            foreach piece [concat $pieces [list $exit]] {
                lassign $piece from to width
                rect metal3 [- $x [/ $width 2]] $from [+ $x [/ $width 2]] $to
            }
            set count [int [ceil [/ [- [* 2 $half] 0.3] [+ $island $gap]]]]
            set first [- $centre [/ [- [* $count [+ $island $gap]] $gap] 2]]
            for {set k 0} {$k < $count} {incr k} {
                set low [+ $first [* $k [+ $island $gap]]]
                set high [+ $low $island]
                set width [min 0.74 [narrowest $pieces $low $high]]
                rect metal1 [- $x [/ $width 2]] $low [+ $x [/ $width 2]] $high
                rect metal2 [- $x [/ $width 2]] $low [+ $x [/ $width 2]] $high
                set cut [/ [min [- $width 0.12] $contact] 2]
                rect mcon [- $x $cut] [max [+ $low 0.03] [- $centre $end]] \
                    [+ $x $cut] [min [- $high 0.03] [+ $centre $end]]
                set box [list [list $low $high $width]]
                via_rows via1 $x [+ $low 0.03] [- $high 0.03] $box
                via_rows via2 $x [+ $low 0.03] [- $high 0.03] $box
            }
            return
        }
        foreach piece [concat $pieces [list $exit]] {
            lassign $piece from to width
            rect metal1 [- $x [/ $width 2]] $from [+ $x [/ $width 2]] $to
            rect metal2 [- $x [/ $width 2]] $from [+ $x [/ $width 2]] $to
        }
        set outer [+ $centre [* -1 $side $half]]
        via_rows via1 $x [+ [min $outer $reach] 0.03] [- [max $outer $reach] 0.03] \
            [concat $pieces [list $exit]]
        foreach piece $pieces {
            lassign $piece from to width
            set cut [/ [min [- $width 0.06] $contact] 2]
            set low [max [- $centre $end] [+ [min $from $to] 0.1]]
            set high [min [+ $centre $end] [- [max $from $to] 0.1]]
            rect mcon [- $x $cut] $low [+ $x $cut] $high
        }
    }

    # Draw a strip that takes its terminal straight up to met3 through via2
    # Beside strips of the given profile it narrows to keep gap from them,
    # and it stays narrow 0.15 um into the neighbour's narrower piece.
    proc rail_strip {x centre half contact neighbours} {
        variable rail_width
        variable pitch
        variable gap
        variable least
        set spans {}
        set count [llength $neighbours]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $neighbours $i] from to w
            set low [min $from $to]
            set high [max $from $to]
            foreach j [list [- $i 1] [+ $i 1]] {
                if {$j < 0 || $j >= $count} {
                    continue
                }
                lassign [lindex $neighbours $j] other_from other_to other_w
                if {$other_w >= $w} {
                    continue
                }
                if {[min $other_from $other_to] >= $high - 1e-6} {
                    set high [+ $high 0.15]
                } else {
                    set low [- $low 0.15]
                }
            }
            set width [min $rail_width [- $pitch [* 2 $gap] $w]]
            if {$width < $least - 1e-6} {
                error "a rail strip at x = $x would be [format %.3f $width] um wide"
            }
            lappend spans [list [max $low [- $centre $half]] [min $high [+ $centre $half]] \
                [/ [floor [+ [* $width 100.0] 1e-6]] 100.0]]
        }

        # Take the narrowest rail where spans overlap
        set cuts [lsort -real -unique [concat {*}[lmap span $spans {lrange $span 0 1}]]]
        set pieces {}
        foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
            set w [narrowest $spans $low $high]
            if {[llength $pieces] && [lindex $pieces end 2] == $w} {
                lset pieces end 1 $high
            } else {
                lappend pieces [list $low $high $w]
            }
        }
        set end [- $half 0.06]
        foreach piece $pieces {
            lassign $piece low high w
            rect metal1 [- $x [/ $w 2]] $low [+ $x [/ $w 2]] $high
            rect metal2 [- $x [/ $w 2]] $low [+ $x [/ $w 2]] $high
            set inner_low [max [+ $low 0.1] [- $centre $end]]
            set inner_high [min [- $high 0.1] [+ $centre $end]]
            if {$inner_high - $inner_low < 0.28} {
                continue
            }
            set cut [/ [min [- $w 0.06] $contact] 2]
            rect mcon [- $x $cut] $inner_low [+ $x $cut] $inner_high
            foreach layer {via1 via2} {
                rect $layer [- $x [/ $w 2] -0.03] $inner_low [+ $x [/ $w 2] -0.03] $inner_high
            }
        }
    }

    # Draw a stack diode centred on (x, y) with its strips
    # anode and cathode are each 1 (strips run north to the bus edge at their
    # reach), -1 (south) or 0 (via2 to a met3 plate that the caller draws).
    # columns is 1 for a 0.5 um finger with one licon column, 2 for the full
    # finger. The bars stay put, so both kinds sit in the same p-well. kind
    # is met3 or stacked, the strips' metal.
    proc stack_diode {x y columns anode anode_reach cathode cathode_reach kind} {
        variable gap_met3
        variable pitch
        variable finger_half
        variable bar_width
        variable bar_half
        variable pwell_x
        variable pwell_y

        rect pwell [- $x $pwell_x] [- $y $pwell_y] [+ $x $pwell_x] [+ $y $pwell_y]
        set bar_share [/ 1.0 6]
        set finger_share [/ 1.0 5]

        # Check that met3 strips beside each other keep their spacing
        if {$kind eq "met3"} {
            set bars [profile $y $bar_half $anode $bar_share $kind]
            foreach piece [profile $y $finger_half $cathode $finger_share $kind] {
                lassign $piece from to w
                foreach other $bars {
                    lassign $other other_from other_to other_w
                    if {[min $from $to] < [max $other_from $other_to] - 1e-6
                            && [max $from $to] > [min $other_from $other_to] + 1e-6
                            && ($w + $other_w) / 2 + $gap_met3 > $pitch / 2 + 1e-6} {
                        error "met3 strips of [format %.2f $w] and [format %.2f $other_w] um\
                            come closer than $gap_met3 um at x = $x"
                    }
                }
            }
        }

        # Draw the n+ fingers with their contacts
        # The li runs 0.085 um past the licon rows, the li rule in one direction.
        # It is 0.53 um wide on a one-column finger too, so that the current
        # between its licons and mcons, which sit on different pitches,
        # spreads, and so that its wider islands hold two mcon columns.
        set half [expr {$columns == 1 ? 0.25 : 0.295}]
        set contact [expr {$columns == 1 ? 0.17 : 0.51}]
        set li 0.53
        foreach k {-2 -1 0 1 2} {
            set center [+ $x [* $k $pitch]]
            rect ndiode [- $center $half] [- $y $finger_half] [+ $center $half] [+ $y $finger_half]
            rect locali [- $center [/ $li 2]] [- $y $finger_half] [+ $center [/ $li 2]] [+ $y $finger_half]
            rect ndiodec [- $center [/ $contact 2]] [- $y $finger_half -0.06] \
                [+ $center [/ $contact 2]] [+ $y $finger_half -0.06]
            if {$cathode == 0} {
                rail_strip $center $y $finger_half $li \
                    [profile $y $bar_half $anode $bar_share $kind]
            } else {
                strip $center $y $finger_half $cathode $cathode_reach $finger_share $li $kind
            }
        }

        # Draw the p+ bars with their contacts
        foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
            set center [+ $x [* $k $pitch]]
            set half [/ $bar_width 2]
            rect psd [- $center $half] [- $y $bar_half] [+ $center $half] [+ $y $bar_half]
            rect locali [- $center 0.595] [- $y $bar_half -0.02] [+ $center 0.595] [+ $y $bar_half -0.02]
            rect psc [- $center 0.595] [- $y $bar_half -0.12] [+ $center 0.595] [+ $y $bar_half -0.12]
            if {$anode == 0} {
                rail_strip $center $y [- $bar_half 0.02] 1.19 \
                    [profile $y $finger_half $cathode $finger_share $kind]
            } else {
                strip $center $y $bar_half $anode $anode_reach $bar_share 1.19 $kind
            }
        }
    }

    # Draw a bus that steps down as the strips along it deliver or draw current
    # The bus runs from start, where it carries the whole current, past the
    # strips to stop. It keeps its edge and grows towards grow (1 north, -1
    # south), and each strip takes its share off the current left.
    proc bus {start stop edge grow strips shares {layers 2}} {
        variable bus_full
        variable bus_least
        set left 1.0
        foreach from [concat $start $strips] to [concat $strips $stop] share [concat 0 $shares] {
            set left [- $left $share]
            set far [+ $edge [* $grow [max $bus_least [* $bus_full $left]]]]
            stacked $from $edge $to $far 0.1 $layers
        }
    }

    # Generate a device and centre it on (x, y)
    proc place {name device x y turns parameters} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        select cell $name
        for {set i 0} {$i < $turns} {incr i} {rotate 90}
        set bounds [box values]
        move e [- $x [/ [+ [lindex $bounds 0] [lindex $bounds 2]] 2.0]]um
        move n [- $y [/ [+ [lindex $bounds 1] [lindex $bounds 3]] 2.0]]um
        select clear
    }

    # Draw a via stack from met1 up to met3 over a rectangle
    proc stack_to_met3 {x1 y1 x2 y2} {
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 [- $x1 0.05] [- $y1 0.05] [+ $x2 0.05] [+ $y2 0.05]
        rect via1 [+ $x1 0.03] [+ $y1 0.03] [- $x2 0.03] [- $y2 0.03]
        rect via2 [+ $x1 0.03] [+ $y1 0.03] [- $x2 0.03] [- $y2 0.03]
    }

    proc draw {} {
        variable width
        variable height
        variable pitch
        variable pwell_x
        variable pwell_y
        variable ring
        variable split
        variable trunk
        variable bus_full

        # Keep the places that the core needs
        foreach name {x1 x2 x3 x4 y1 y4 pad_low pad_high mup_edge mdn_edge mdn_middle
                in_y vdd_sec_x vss_sec_x vdd_west vdd_east} {
            variable $name
        }

        load esd_network -silent
        units microns
        snap internal

        # Set the diode centres
        # Deep n-wells keep 6.3 um apart. The strip between D1 and D2 is
        # 0.85 um, not the 0.84 um minimum. When Magic reads the GDS it grows
        # the p-well back and closes gaps up to 0.84 um, which would join the
        # two p-wells.
        set deep_x [+ $pwell_x $ring]
        set deep_y [+ $pwell_y $ring]
        set x4 [+ 1.0 $deep_x]
        set x1 $x4
        set x2 [+ $x1 [* 2 $pwell_x] $split]
        set x3 [+ $x4 [* 2 $deep_x] 6.3]
        set mdn_edge 8.1
        set y4 [+ $mdn_edge 0.5 $pwell_y]
        set y1 [+ $y4 [* 2 $deep_y] 6.3]
        set mup_edge [+ $y1 $pwell_y 0.5]
        set pad_low [- [+ $y4 [/ [- $y1 $y4] 2]] [/ $trunk 2]]
        set pad_high [+ $pad_low $trunk]
        set pad_east [+ $x1 $pwell_x 0.04]

        # Isolate the substrate
        # The deep n-wells drawn next replace it where they lie, because Magic
        # holds both layers on one plane.
        rect isosub 0 0 $width $height

        # Draw the deep n-wells
        # The generator reads the box in internal units.
        foreach {x_low y_low x_high y_high} [list \
                [- $x1 $deep_x] [- $y1 $deep_y] [+ $x2 $deep_x] [+ $y1 $deep_y] \
                [- $x4 $deep_x] [- $y4 $deep_y] [+ $x4 $deep_x] [+ $y4 $deep_y] \
                [- $x3 $deep_x] [- $y4 $deep_y] [+ $x3 $deep_x] [+ $y4 $deep_y]] {
            box values $x_low $y_low $x_high $y_high
            units internal
            sky130::deep_nwell_draw
            units microns
        }

        # Split the D1 and D2 p-wells
        rect nwell [+ $x1 $pwell_x] [- $y1 $deep_y] [- $x2 $pwell_x] [+ $y1 $deep_y]

        # Draw the four stack diodes
        # D1 hands the pad to MUP, D2 MUP to VDD, D3 VSS to MDN and D4 MDN to
        # the pad. Both diodes on the pad reach the pad bus between the rows.
        # The cathodes of D2 and D3 rise straight to met3, D2's to the VDD
        # plate and D3's to the MDN plate, and D3's anodes run south to VSS.
        stack_diode $x1 $y1 1 -1 $pad_high 1 $mup_edge met3
        stack_diode $x2 $y1 2 1 $mup_edge 0 0 stacked
        stack_diode $x3 $y4 2 -1 $mdn_edge 0 0 stacked
        stack_diode $x4 $y4 1 -1 $mdn_edge 1 $pad_low met3

        # List the strip positions of each diode from west to east
        foreach {name x} [list 1 $x1 2 $x2 3 $x3 4 $x4] {
            set bars$name [lmap k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {+ $x [* $k $pitch]}]
            set fingers$name [lmap k {-2 -1 0 1 2} {+ $x [* $k $pitch]}]
        }
        set bar_shares [lrepeat 6 [/ 1.0 6]]
        set finger_shares [lrepeat 5 0.2]

        # Run the pad bus between the rows, west edge to the D1 and D4 strips
        stacked 0 $pad_low $pad_east $pad_high 0.1 3

        # Run the MUP bus from the D1 cathodes to the D2 anodes
        set mup_middle [/ [+ [lindex $fingers1 end] [lindex $bars2 0]] 2]
        bus $mup_middle [- $x1 5.6] $mup_edge 1 [lreverse $fingers1] $finger_shares 3
        bus $mup_middle [+ $x2 6.8] $mup_edge 1 $bars2 $bar_shares 3

        # Collect MDN on met3 over D3 and bring it west to the D4 anodes
        # The plate turns south in the gap between D4 and D3, 0.4 um clear of
        # D4's strips, and the block under D4 carries it on met1, met2 and met3.
        set mdn_middle [/ [+ [lindex $bars4 end] [lindex $fingers3 0]] 2]
        set mdn_turn [+ $x4 $pwell_x 0.24]
        set vss_west [- $x3 6.8]
        set mdn_east [- $vss_west 0.42]
        rect metal3 $mdn_turn [- $y4 $pwell_y] [+ $x3 6.8] [+ $y4 $pwell_y]
        rect metal3 $mdn_turn 0 $mdn_east [+ $y4 $pwell_y]
        stacked [- $x4 6.8] 0 $mdn_east $mdn_edge 0.1 3

        # Tie the D1 and D2 deep n-well to MUP and the D4 one to MDN
        # Each ring's li runs 0.03 um outside its deep n-well, under the bus.
        set mup_ring [+ $y1 $deep_y 0.03]
        set mdn_ring [- $y4 $deep_y 0.03]
        rect mcon [- $x1 4.5] [- $mup_ring 0.085] [+ $x2 6.5] [+ $mup_ring 0.085]
        rect mcon [- $x4 6.5] [- $mdn_ring 0.085] [+ $x4 6.5] [+ $mdn_ring 0.085]

        # Collect VDD on met3 over D2 and take it down the cell on met4
        # The met4 route keeps 0.3 um clear of R_S's pad head and runs 12.9 um
        # wide over the MDN plate, whose load on the pad is small.
        set vdd_west [+ $pad_east 2.7]
        set vdd_east [+ $x2 8.0]
        set plate_high [+ $y1 $pwell_y]
        rect metal3 [- $x2 6.8] [- $y1 $pwell_y] [+ $x2 6.8] $plate_high
        rect metal4 $vdd_west 0 $vdd_east $plate_high
        rect via3 [- $x2 6.7] [- $y1 $pwell_y -0.1] [+ $x2 6.7] [- $plate_high 0.1]

        # Collect VSS under D3 and take it to the south edge on met3
        # met3 stays 0.5 um clear of the MDN plate.
        stacked $vss_west 0 [+ $x3 6.8] $mdn_edge 0.1 3

        # Tie the D3 deep n-well to VDD on its north side, under the met4 route
        set d3_ring [+ $y4 $deep_y 0.03]
        set tie_west [- $x3 $deep_x -0.5]
        set tie_east [+ $tie_west 3.5]
        stack_to_met3 $tie_west [- $d3_ring 0.25] $tie_east [+ $d3_ring 0.25]
        rect mcon [+ $tie_west 0.1] [- $d3_ring 0.085] [- $tie_east 0.1] [+ $d3_ring 0.085]
        rect via3 [+ $tie_west 0.05] [- $d3_ring 0.2] [- $tie_east 0.05] [+ $d3_ring 0.2]

        # Place R_S along x between the rows and chain its segments
        set segment 20.0
        set head [+ [/ $segment 2] 1.08]
        set resistor_y [/ [+ $pad_low $pad_high] 2]
        set resistor_x [+ $pad_east $head 1.35]
        place XRs res_generic_po $resistor_x $resistor_y 1 [list w 1 l $segment nx 3 guard 0]
        set west_head [- $resistor_x $head]
        set east_head [+ $resistor_x $head]
        set segment_low [- $resistor_y 1.21]
        set segment_high [+ $resistor_y 1.21]
        rect metal1 [- $pad_east 0.1] [- $segment_low 0.45] $west_head [+ $segment_low 0.45]
        rect metal1 [- $east_head 1.0] [- $segment_low 0.45] [+ $east_head 1.0] [+ $resistor_y 0.45]
        rect metal1 [- $west_head 1.0] [- $resistor_y 0.45] [+ $west_head 1.0] [+ $segment_high 0.45]

        # Place the secondary pair, the bleeders and their rails
        # Each secondary diode is one 0.5 x 14 um finger with its ring 0.34 um
        # away on every side. Each bleeder is five 14 um res_high_po segments
        # side by side, 18.16 um tall with their heads, above and below IN.
        set diode_x 41.0
        set sec_dn_y 12.0
        set sec_up_y 33.0
        set bleed_x 45.035
        set bleed_up_y 34.92
        set bleed_dn_y 10.08
        set vdd_sec_x 48.0
        set vss_sec_x 49.5
        place XDsec_dn diode_pw2nd_05v5 $diode_x $sec_dn_y 0 {w 0.5 l 14}
        place XDsec_up diode_pd2nw_05v5 $diode_x $sec_up_y 0 {w 0.5 l 14}
        place XRbleed_up res_high_po_0p35 $bleed_x $bleed_up_y 0 {w 0.35 l 14 nx 5 guard 0}
        place XRbleed_dn res_high_po_0p35 $bleed_x $bleed_dn_y 0 {w 0.35 l 14 nx 5 guard 0}
        rect metal2 $vdd_sec_x 0 [+ $vdd_sec_x 1.0] $height
        rect metal2 $vss_sec_x 0 [+ $vss_sec_x 1.0] $height

        # Contact each secondary diode's ring on all four sides
        # The p+ ring of the n-diode brings its spreading resistance to about
        # 50 ohm. The met1 ring goes to VSS_SEC, or VDD_SEC for the n-tap ring
        # of the p-diode.
        foreach {y line} [list $sec_dn_y $vss_sec_x $sec_up_y $vdd_sec_x] {
            foreach sign {1 -1} {
                set side [+ $diode_x [* $sign 0.675]]
                rect mcon [- $side 0.085] [- $y 7.125] [+ $side 0.085] [+ $y 7.125]
                rect metal1 [- $side 0.145] [- $y 7.57] [+ $side 0.145] [+ $y 7.57]
                set end [+ $y [* $sign 7.425]]
                rect mcon [- $diode_x 0.375] [- $end 0.085] [+ $diode_x 0.375] [+ $end 0.085]
                rect metal1 [- $diode_x 0.82] [- $end 0.145] [+ $diode_x 0.82] [+ $end 0.145]
            }
            rect metal1 [+ $diode_x 0.53] [- $y 0.4] [+ $line 1.0] [+ $y 0.4]
            rect via1 [+ $line 0.1] [- $y 0.35] [+ $line 0.9] [+ $y 0.35]
        }

        # Run IN from R_S past the secondary pair to the east edge
        set in_y $segment_high
        rect metal1 [- $east_head 1.0] [- $in_y 0.45] $width [+ $in_y 0.45]
        rect metal2 [- $diode_x 0.4] [- $sec_dn_y 6.9] [+ $diode_x 0.4] [+ $sec_up_y 6.9]
        rect via1 [- $diode_x 0.35] [- $in_y 0.35] [+ $diode_x 0.35] [+ $in_y 0.35]
        foreach y [list $sec_dn_y $sec_up_y] {
            rect via1 [- $diode_x 0.13] [- $y 6.8] [+ $diode_x 0.13] [+ $y 6.8]
        }
        rect metal2 [- $width 1.1] [- $in_y 0.5] $width [+ $in_y 0.5]
        rect via1 [- $width 1.0] [- $in_y 0.4] [- $width 0.1] [+ $in_y 0.4]

        # Chain each bleeder's segments through their heads
        # Segments sit 0.83 um apart and each head's met1 is 0.25 x 2.1 um at
        # the segment's end. The upper bleeder's free ends are its west top
        # and east bottom heads, the lower one's its west bottom and east top.
        set segments [lmap k {-2 -1 0 1 2} {+ $bleed_x [* $k 0.83]}]
        foreach {y first} [list $bleed_up_y -1 $bleed_dn_y 1] {
            foreach pair {{0 1} {1 2} {2 3} {3 4}} {
                lassign $pair west east
                set side [expr {$west % 2 == 0 ? $first : -$first}]
                set end [+ $y [* $side 9.05]]
                rect metal1 [- [lindex $segments $west] 0.125] $end \
                    [+ [lindex $segments $east] 0.125] [- $end [* $side 0.8]]
            }
        }

        # Feed MUP to the upper bleeder's west top head from the east end of its bus
        set mup_x [+ $x2 6.3]
        set mup_line 43.5
        set west_head [- [lindex $segments 0] 0.125]
        stacked [- $mup_x 0.4] $mup_edge [+ $mup_x 0.4] [+ $mup_line 0.4]
        rect metal1 $mup_x [- $mup_line 0.4] $west_head [+ $mup_line 0.4]

        # Feed MDN to the lower bleeder's west bottom head from the east edge of its plate
        set mdn_x [+ $x3 7.4]
        set mdn_line 1.8
        set feed_top [- $y4 2.0]
        rect metal3 [+ $x3 6.5] [- $feed_top 0.6] [+ $mdn_x 0.25] $feed_top
        rect via2 [- $mdn_x 0.22] [- $feed_top 0.55] [+ $mdn_x 0.22] [- $feed_top 0.05]
        rect metal2 [- $mdn_x 0.25] [- $mdn_line 0.4] [+ $mdn_x 0.25] $feed_top
        rect metal2 [- $mdn_x 0.25] [- $mdn_line 0.4] [- $west_head 0.6] [+ $mdn_line 0.4]
        rect metal1 [- $west_head 1.3] [- $mdn_line 0.4] $west_head [+ $mdn_line 0.4]
        rect via1 [- $west_head 1.2] [- $mdn_line 0.3] [- $west_head 0.7] [+ $mdn_line 0.3]

        # Tie the upper bleeder's east bottom head to VDD_SEC, the lower one's top head to VSS_SEC
        set east_head [+ [lindex $segments end] 0.125]
        foreach {y line} [list [- $bleed_up_y 8.5] $vdd_sec_x [+ $bleed_dn_y 8.5] $vss_sec_x] {
            rect metal1 [- $east_head 0.25] [- $y 0.4] [+ $line 1.0] [+ $y 0.4]
            rect via1 [+ $line 0.1] [- $y 0.3] [+ $line 0.9] [+ $y 0.3]
        }

        # Label the ports in schematic order
        set index 0
        foreach {name layer x_low y_low x_high y_high} [list \
                PAD metal3 0 $pad_low 1.0 $pad_high \
                IN metal2 [- $width 1.0] [- $in_y 0.4] $width [+ $in_y 0.4] \
                MUP metal2 [- $x1 5.6] $mup_edge [- $x1 4.6] [+ $mup_edge 1.0] \
                MDN metal2 [- $mdn_middle 0.5] [- $mdn_edge $bus_full] [+ $mdn_middle 0.5] [- $mdn_edge $bus_full -1.0] \
                VDD metal4 $vdd_west 0 $vdd_east 1.0 \
                VSS metal3 [- $x3 6.8] 0 [+ $x3 6.8] 1.0 \
                VDD_SEC metal2 $vdd_sec_x [- $height 1.0] [+ $vdd_sec_x 1.0] $height \
                VSS_SEC metal2 $vss_sec_x 0 [+ $vss_sec_x 1.0] 1.0] {
            box values $x_low $y_low $x_high $y_high
            label $name c $layer
            port make [incr index]
        }
    }
}

proc draw_esd_network {} {
    esd_network::draw
}

# Draw rx_input_pair, two rows ABBA and BAAB, in the open Magic session
namespace eval rx_input_pair {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Size the pair in um about its centre
    variable pitch 1.09
    variable strip 0.29
    variable gap 0.8
    variable width 8.0
    variable dummy_gap 0.3
    variable line 0.4
    variable ring_x 5.8
    variable ring_y 10.6
    variable ring_width 0.5
    variable implant 0.125

    # Drop a via1 with its metal1 landing stretched north and south
    proc via {x y} {
        rect metal1 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
        rect metal2 [- $x 0.18] [- $y 0.13] [+ $x 0.18] [+ $y 0.13]
        rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    }

    # Place a generated nfet_01v8_lvt by its diffusion's lower left corner
    proc device {name x y nf side} {
        variable width
        # The gate contact head (0.44 um) sticks out on the row's outer side
        # and the bare poly end cap (0.13 um) on the inner side.
        if {$side > 0} {
            box values $x [- $y 0.13] $x [- $y 0.13]
            set contacts {topc 1 botc 0}
        } else {
            box values $x [- $y 0.44] $x [- $y 0.44]
            set contacts {topc 0 botc 1}
        }
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name \
            w $width l 0.8 nf $nf guard 0 {*}$contacts
    }

    proc draw {} {
        variable pitch
        variable strip
        variable gap
        variable width
        variable dummy_gap
        variable line
        variable ring_x
        variable ring_y
        variable ring_width
        variable implant

        load rx_input_pair -silent
        units microns
        snap internal

        set half [/ $line 2]
        set west [- [/ [+ [* 4 $pitch] $strip] 2]]
        set east [- $west]
        set dummy [+ 0.8 [* 2 $strip]]
        set x_edge [+ $ring_x $ring_width $implant]
        set y_edge [+ $ring_y $ring_width $implant]
        set bus_west -5.4
        set bus_east 5.4
        set gate_bus_east [- $east $strip]

        # Gate nets and strip nets of each row, west to east. The south row
        # mirrors the north one with XM1 and XM2 swapped, so each wire of one
        # device has a twin of equal length and coupling in the other.
        set rows {
            1  {INP INN INN INP} {DRAINP TAIL DRAINN TAIL DRAINP}
            -1 {INN INP INP INN} {DRAINN TAIL DRAINP TAIL DRAINN}
        }

        foreach {side gates strips} $rows {
            set inner [* $side [/ $gap 2]]
            set outer [* $side [+ [/ $gap 2] $width]]
            set name [expr {$side > 0 ? "north" : "south"}]

            # Set line heights, outer nets farthest from the centre
            set y($side,[lindex $gates 0]) [+ $outer [* $side 1.6]]
            set y($side,[lindex $gates 1]) [+ $outer [* $side 0.9]]
            set y($side,[lindex $strips 0]) [- $outer [* $side 1.0]]
            set y($side,[lindex $strips 2]) [+ $inner [* $side 1.0]]

            # Place four active fingers and one dummy at each end
            set bottom [min $inner $outer]
            set dummy_west [- $west $dummy_gap $dummy]
            set dummy_east [+ $east $dummy_gap]
            device ${name}_pair $west $bottom 4 $side
            device ${name}_dummy_west $dummy_west $bottom 1 $side
            device ${name}_dummy_east $dummy_east $bottom 1 $side

            # Tie each dummy's gate, drain and source into the ring
            foreach x [list $dummy_west $dummy_east] {
                rect metal1 [+ $x 0.03] [- $outer [* $side 0.1]] \
                    [- [+ $x $dummy] 0.03] [* $side [+ $ring_y 0.1]]
            }

            # Run drain lines across the row and gate buses past its edge
            foreach net [list [lindex $strips 0] [lindex $strips 2]] {
                rect metal2 [- $west 0.1] [- $y($side,$net) $half] \
                    $bus_east [+ $y($side,$net) $half]
            }
            foreach net [lrange $gates 0 1] {
                rect metal2 $bus_west [- $y($side,$net) $half] \
                    $gate_bus_east [+ $y($side,$net) $half]
            }

            # Drop each drain strip onto its line
            foreach i {0 2 4} {
                set net [lindex $strips $i]
                via [+ $west [/ $strip 2] [* $i $pitch]] $y($side,$net)
            }

            # Carry each gate contact across both buses to its own
            set stub_end [+ $outer [* $side [+ 1.6 $half]]]
            for {set i 0} {$i < 4} {incr i} {
                set net [lindex $gates $i]
                set x [+ $west $strip 0.4 [* $i $pitch]]
                rect metal1 [- $x $half] [+ $outer [* $side 0.16]] [+ $x $half] $stub_end
                via $x $y($side,$net)
            }
        }

        # Join the source strips of both rows onto the tail line
        set source [list [+ $west [/ $strip 2] $pitch] [- $east [/ $strip 2] $pitch]]
        rect metal2 [- [lindex $source 0] 0.2] [- $half] $x_edge $half
        foreach x $source {
            rect metal1 [- $x 0.115] [- -0.1 [/ $gap 2]] [+ $x 0.115] [+ 0.1 [/ $gap 2]]
            via $x 0
        }

        # Jump between the rows, gates at the west and drains at the east
        foreach {net x} {INP -4.5 INN -5.2 DRAINP 4.5 DRAINN 5.2} {
            rect metal1 [- $x $half] [+ $y(1,$net) $half] [+ $x $half] [- $y(-1,$net) $half]
            via $x $y(1,$net)
            via $x $y(-1,$net)
        }

        # Draw the substrate tap ring. Its metal1 runs out to the implant
        # edge, the cell boundary in GDS, so that VSS and the port stubs
        # reach the boundary.
        set x_out [+ $ring_x $ring_width]
        set y_out [+ $ring_y $ring_width]
        set x_mid [+ $ring_x [/ $ring_width 2]]
        set y_mid [+ $ring_y [/ $ring_width 2]]
        foreach sign {1 -1} {
            foreach {x1 y1 x2 y2} [list \
                    [* $sign $ring_x] [- $y_out] [* $sign $x_out] $y_out \
                    [- $x_out] [* $sign $ring_y] $x_out [* $sign $y_out]] {
                rect psd $x1 $y1 $x2 $y2
                rect li $x1 $y1 $x2 $y2
            }
            # Stop the cut strips short of the corners to keep their spacing
            foreach {x1 y1 x2 y2} [list \
                    [* $sign [- $x_mid 0.085]] [- 0.2 $ring_y] \
                    [* $sign [+ $x_mid 0.085]] [- $ring_y 0.2] \
                    [- 0.2 $ring_x] [* $sign [- $y_mid 0.085]] \
                    [- $ring_x 0.2] [* $sign [+ $y_mid 0.085]]] {
                rect psc $x1 $y1 $x2 $y2
                rect mcon $x1 $y1 $x2 $y2
            }
            rect metal1 [* $sign $ring_x] [- $y_edge] [* $sign $x_edge] $y_edge
            rect metal1 [- $x_edge] [* $sign $ring_y] $x_edge [* $sign $y_edge]
        }

        # Bring the outer lines out to the edges
        foreach {net x1 x2} [list INP [- $x_edge] $bus_west INN [- $x_edge] $bus_west \
                DRAINP $bus_east $x_edge DRAINN $bus_east $x_edge] {
            set side [expr {$net in {INP DRAINP} ? 1 : -1}]
            rect metal2 $x1 [- $y($side,$net) $half] $x2 [+ $y($side,$net) $half]
        }

        # Label the ports in the schematic's order
        set labels [list \
            INP metal2 [- $x_edge] $y(1,INP) \
            INN metal2 [- $x_edge] $y(-1,INN) \
            DRAINP metal2 [- $x_edge $line] $y(1,DRAINP) \
            DRAINN metal2 [- $x_edge $line] $y(-1,DRAINN) \
            TAIL metal2 [- $x_edge $line] 0 \
            VSS metal1 [- $half] [- $half $y_edge]]
        set index 1
        foreach {net layer x y0} $labels {
            box values $x [- $y0 $half] [+ $x $line] [+ $y0 $half]
            label $net c $layer
            port make $index
            incr index
        }
    }
}

proc draw_rx_input_pair {} {
    rx_input_pair::draw
}

# Label a port on a patch of metal in the top cell
proc core_port {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw a closed ring of four sides, offset outside a box and wide across
# Each side's contacts stop 0.3 um short of the corners to keep their spacing.
proc core_ring {x_low y_low x_high y_high offset wide layers contacts} {
    set west [expr {$x_low - $offset - $wide}]
    set south [expr {$y_low - $offset - $wide}]
    set east [expr {$x_high + $offset + $wide}]
    set north [expr {$y_high + $offset + $wide}]
    set inner [expr {$offset}]
    foreach {x1 y1 x2 y2} [list \
            $west $south [expr {$x_low - $inner}] $north \
            [expr {$x_high + $inner}] $south $east $north \
            $west $south $east [expr {$y_low - $inner}] \
            $west [expr {$y_high + $inner}] $east $north] {
        foreach {layer grow} $layers {
            rect $layer [expr {$x1 + $grow}] [expr {$y1 + $grow}] [expr {$x2 - $grow}] [expr {$y2 - $grow}]
        }
    }
    set middle [expr {$offset + $wide / 2.0}]
    set west [expr {$x_low - $middle}]
    set south [expr {$y_low - $middle}]
    set east [expr {$x_high + $middle}]
    set north [expr {$y_high + $middle}]
    foreach {layer half} $contacts {
        set end [expr {$half + 0.3}]
        foreach {x1 y1 x2 y2} [list \
                [expr {$west - $half}] [expr {$south + $end}] [expr {$west + $half}] [expr {$north - $end}] \
                [expr {$east - $half}] [expr {$south + $end}] [expr {$east + $half}] [expr {$north - $end}] \
                [expr {$west + $end}] [expr {$south - $half}] [expr {$east - $end}] [expr {$south + $half}] \
                [expr {$west + $end}] [expr {$north - $half}] [expr {$east - $end}] [expr {$north + $half}]] {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
}

proc draw_core {} {
    drc off
    draw_esd_network
    draw_rx_input_pair
    load core -silent
    units microns
    snap internal

    # Stack the pad networks with PADN's flipped, so both lower stacks face the gap
    set width $esd_network::width
    set height $esd_network::height
    set gap 2.0
    set north [expr {$height + $gap}]
    set top [expr {$north + $height}]
    box values 0 0 0 0
    getcell esd_network v
    identify Xesdn
    box values 0 $north 0 $north
    getcell esd_network
    identify Xesdp

    # Set the guard rings around the ESD half
    # The p+ ring on VSS_SEC lies 1 um outside the networks. The n-well ring
    # on VDD_SEC lies 3.5 um outside them, so that it keeps the 4.5 um
    # deep n-well to n-well spacing from the D1 and D4 wells, 1 um inside
    # the west edge.
    set p_offset 1.0
    set p_wide 0.8
    set n_offset 3.5
    set n_wide 1.0
    set marker [expr {$p_offset + $p_wide + 0.8}]

    # Isolate the substrate around and between the networks
    # The networks mark their own area, so the ring frame and the gap are
    # painted around them and never over them.
    rect isosub [expr {-$marker}] [expr {-$marker}] 0 [expr {$top + $marker}]
    rect isosub $width [expr {-$marker}] [expr {$width + $marker}] [expr {$top + $marker}]
    rect isosub 0 [expr {-$marker}] $width 0
    rect isosub 0 $top $width [expr {$top + $marker}]
    rect isosub 0 $height $width $north

    # Draw the p+ ring on VSS_SEC
    core_ring 0 0 $width $top $p_offset $p_wide \
        {psd 0 locali 0.06 metal1 0} {psc 0.255 mcon 0.265}

    # Draw the n-well ring on VDD_SEC
    core_ring 0 0 $width $top $n_offset $n_wide \
        {nwell 0 nsd 0.3 locali 0.415 metal1 0.355} {nsc 0.085 mcon 0.085}

    # Place the pair east of the rings, mirrored about the gap's middle line
    set middle [expr {$height + $gap / 2.0}]
    set pair_west [expr {$width + $n_offset + $n_wide + 2.0}]
    set pair_x [expr {$pair_west + 6.425}]
    box values 0 0 0 0
    getcell rx_input_pair
    identify Xpair
    select cell Xpair
    set bounds [box values]
    move e [expr {$pair_x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {$middle - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear

    # Bridge the secondary rails across the gap
    # The stack rails stay apart, one pair of ports for each network, and
    # meet only at the clamp in the top level.
    set vss_west [expr {$esd_network::x3 - 6.8}]
    set vss_east [expr {$esd_network::x3 + 6.8}]
    set vdd_west $esd_network::vdd_west
    set vdd_east $esd_network::vdd_east
    set vdd_sec_x $esd_network::vdd_sec_x
    rect metal2 $vdd_sec_x $height [expr {$vdd_sec_x + 1.0}] $north
    rect metal2 $esd_network::vss_sec_x $height [expr {$esd_network::vss_sec_x + 1.0}] $north

    # Tie the VSS_SEC rails to the east side of the p+ ring
    set ring_east [expr {$width + $p_offset}]
    rect metal2 $esd_network::vss_sec_x $height [expr {$ring_east + $p_wide}] $north
    rect via1 [expr {$ring_east + 0.1}] [expr {$height + 0.1}] [expr {$ring_east + $p_wide - 0.1}] [expr {$north - 0.1}]

    # Tie the n-well ring to VDD_SEC at its east side on met3 over the VSS_SEC tie
    set ring_east_n [expr {$width + $n_offset + $n_wide / 2.0}]
    rect metal3 [expr {$vdd_sec_x + 0.05}] [expr {$height + 0.05}] [expr {$ring_east_n + 0.35}] [expr {$north - 0.05}]
    rect via2 [expr {$vdd_sec_x + 0.1}] [expr {$height + 0.15}] [expr {$vdd_sec_x + 0.9}] [expr {$north - 0.15}]
    rect metal2 [expr {$ring_east_n - 0.3}] [expr {$height + 0.1}] [expr {$ring_east_n + 0.3}] [expr {$north - 0.1}]
    foreach layer {via1 via2} {
        rect $layer [expr {$ring_east_n - 0.25}] [expr {$height + 0.15}] [expr {$ring_east_n + 0.25}] [expr {$north - 0.15}]
    }

    # Run each gate line from its network to the pair
    set in_y $esd_network::in_y
    set jog [expr {$width + $n_offset + $n_wide + 0.6}]
    foreach {y_in y_gate} [list [expr {$north + $in_y - 0.4}] [expr {$middle + 10.0}] \
            [expr {$height - $in_y - 0.4}] [expr {$middle - 10.0}]] {
        set y_high [expr {$y_in + 0.8}]
        rect metal2 [expr {$width - 1.0}] $y_in [expr {$jog + 0.8}] $y_high
        rect metal2 $jog [expr {min($y_in, $y_gate - 0.2)}] [expr {$jog + 0.8}] [expr {max($y_high, $y_gate + 0.2)}]
        rect metal2 $jog [expr {$y_gate - 0.2}] $pair_west [expr {$y_gate + 0.2}]
    }

    # Label the core's ports in the schematic's order
    set pair_east [expr {$pair_west + 12.85}]
    set pad_low $esd_network::pad_low
    set pad_high $esd_network::pad_high
    set mup_edge $esd_network::mup_edge
    set mdn_edge $esd_network::mdn_edge
    set mup_x [expr {$esd_network::x1 - 5.6}]
    set mdn_x [expr {$esd_network::mdn_middle - 0.5}]
    set index 0
    foreach {name layer x1 y1 x2 y2} [list \
            PADP metal3 0 [expr {$north + $pad_low}] 1.0 [expr {$north + $pad_high}] \
            PADN metal3 0 [expr {$height - $pad_high}] 1.0 [expr {$height - $pad_low}] \
            INP metal2 $jog [expr {$middle + 9.8}] [expr {$jog + 0.8}] [expr {$middle + 10.2}] \
            INN metal2 $jog [expr {$middle - 10.2}] [expr {$jog + 0.8}] [expr {$middle - 9.8}] \
            MUPP metal2 $mup_x [expr {$north + $mup_edge}] [expr {$mup_x + 1.0}] [expr {$north + $mup_edge + 1.0}] \
            MDNP metal2 $mdn_x [expr {$north + $mdn_edge - 1.0}] [expr {$mdn_x + 1.0}] [expr {$north + $mdn_edge}] \
            MUPN metal2 $mup_x [expr {$height - $mup_edge - 1.0}] [expr {$mup_x + 1.0}] [expr {$height - $mup_edge}] \
            MDNN metal2 $mdn_x [expr {$height - $mdn_edge}] [expr {$mdn_x + 1.0}] [expr {$height - $mdn_edge + 1.0}] \
            DRAINP metal2 [expr {$pair_east - 0.4}] [expr {$middle + 7.2}] $pair_east [expr {$middle + 7.6}] \
            DRAINN metal2 [expr {$pair_east - 0.4}] [expr {$middle - 7.6}] $pair_east [expr {$middle - 7.2}] \
            TAIL metal2 [expr {$pair_east - 0.4}] [expr {$middle - 0.2}] $pair_east [expr {$middle + 0.2}] \
            VDD_ESDP metal4 $vdd_west $north $vdd_east [expr {$north + 1.0}] \
            VSS_ESDP metal3 $vss_west $north $vss_east [expr {$north + 1.0}] \
            VDD_ESDN metal4 $vdd_west [expr {$height - 1.0}] $vdd_east $height \
            VSS_ESDN metal3 $vss_west [expr {$height - 1.0}] $vss_east $height \
            VDD_SEC metal2 $vdd_sec_x $height [expr {$vdd_sec_x + 1.0}] $north \
            VSS_SEC metal1 $ring_east [expr {$middle - 0.5}] [expr {$ring_east + $p_wide}] [expr {$middle + 0.5}] \
            VSS metal1 [expr {$pair_x - 0.2}] [expr {$middle - 11.225}] [expr {$pair_x + 0.2}] [expr {$middle - 10.9}]] {
        core_port $name $layer [incr index] $x1 $y1 $x2 $y2
    }
}

# Draw the core and write its GDS
draw_core
select top cell
puts "core: bounding box [box values]"
file mkdir [file join $root build layout]
gds write [file join $root build layout core.gds]
puts "core: wrote build/layout/core.gds"
quit -noprompt
