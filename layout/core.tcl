# despadrx core layout

set root [file normalize [file join [file dirname [info script]] ..]]

# Draw esd_network in the open Magic session
proc draw_esd_network {} {
    set saved_units [units]
    units microns
    load esd_network -silent

    # Paint a rectangle
    set rect {{layer x1 y1 x2 y2} {
        box values $x1 $y1 $x2 $y2
        paint $layer
    }}

    # Paint a met1 and met2 bus tied by via1
    set bus {{x1 y1 x2 y2} {
        box values $x1 $y1 $x2 $y2
        paint metal1
        paint metal2
        box values [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        paint via1
    }}

    # Paint a strip that widens by thirds towards its bus
    set strip {{layer x far first second reach widths} {
        foreach {from to} [list $far $first $first $second $second $reach] width $widths {
            box values [expr {$x - $width / 2.0}] [expr {min($from, $to)}] \
                [expr {$x + $width / 2.0}] [expr {max($from, $to)}]
            paint $layer
        }
    }}

    # Paint a bus that steps down as each strip draws its share of the current
    # The bus runs from start past the strips to stop, keeps its edge and grows
    # towards grow (1 north, -1 south).
    set taper {{start stop edge grow strips shares full least} {
        set remaining 1.0
        foreach from [concat $start $strips] to [concat $strips $stop] share [concat 0 $shares] {
            set remaining [expr {$remaining - $share}]
            set far [expr {$edge + $grow * max($least, $full * $remaining)}]
            set x_low [expr {min($from, $to)}]
            set x_high [expr {max($from, $to)}]
            set y_low [expr {min($edge, $far)}]
            set y_high [expr {max($edge, $far)}]
            box values $x_low $y_low $x_high $y_high
            paint metal1
            paint metal2
            if {$x_high - $x_low >= 0.46 && $y_high - $y_low >= 0.46} {
                box values [expr {$x_low + 0.1}] [expr {$y_low + 0.1}] [expr {$x_high - 0.1}] [expr {$y_high - 0.1}]
                paint via1
            }
        }
    }}

    # Generate a device and centre it on (x, y)
    set place {{name device x y turns parameters} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        select cell $name
        for {set i 0} {$i < $turns} {incr i} {rotate 90}
        set bounds [box values]
        move e [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
        move n [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
        select clear
    }}

    # Size the cell
    set width 39.0
    set height 34.5

    # Size a stack diode about its centre
    # The deep n-well edge is the p+ ring plus 0.13 um of p-well and the
    # 1.03 um of n-well ring that must lie inside the deep n-well.
    set ring_x 3.46
    set ring_y 4.76
    set fingers {-2.7 -1.35 0 1.35 2.7}
    set bars {-3.375 -2.025 -0.675 0.675 2.025 3.375}
    set deep_x [expr {$ring_x + 0.13 + 1.03}]
    set deep_y [expr {$ring_y + 0.13 + 1.03}]

    # Size the strips
    # Anode strips are met1 over the p+ bars and cathode strips met2 over the
    # n+ fingers, so the two terminals never overlap. Each strip is widest in
    # the third next to its own bus, where it carries the most current. The
    # outer bars face one finger each and carry half as much.
    set islands {-3.96 -3.24 -2.52 -1.8 -1.08 -0.36 0.36 1.08 1.8 2.52 3.24 3.96}
    set thirds 1.42
    set anode_widths {0.23 0.3 0.4}
    set outer_widths {0.23 0.23 0.23}
    set cathode_widths {0.26 0.34 0.44}
    set anode_end 4.65
    set cathode_end 4.12

    # Set the diode centres
    # The strip between D1 and D2 is 0.85 um, not the 0.84 um minimum. When
    # Magic reads the GDS it grows the p-well back and closes gaps up to
    # 0.84 um, which would join the two p-wells.
    set x4 [expr {4.0 + $deep_x}]
    set y4 [expr {3.0 + $deep_y}]
    set x3 [expr {$x4 + 2 * $deep_x + 6.3}]
    set x1 $x4
    set y1 [expr {$y4 + 2 * $deep_y + 6.3}]
    set x2 [expr {$x1 + 2 * ($ring_x + 0.13) + 0.85}]

    # Isolate the substrate
    # The deep n-wells drawn next replace it where they lie, because Magic
    # holds both layers on one plane.
    apply $rect isosub 0 0 $width $height

    # Draw the deep n-wells
    # The generator reads the box in internal units.
    foreach {x_low y_low x_high y_high} [list \
            [expr {$x1 - $deep_x}] [expr {$y1 - $deep_y}] [expr {$x2 + $deep_x}] [expr {$y1 + $deep_y}] \
            [expr {$x4 - $deep_x}] [expr {$y4 - $deep_y}] [expr {$x4 + $deep_x}] [expr {$y4 + $deep_y}] \
            [expr {$x3 - $deep_x}] [expr {$y4 - $deep_y}] [expr {$x3 + $deep_x}] [expr {$y4 + $deep_y}]] {
        box values $x_low $y_low $x_high $y_high
        units internal
        sky130::deep_nwell_draw
        units microns
    }

    # Split the D1 and D2 p-wells
    apply $rect nwell [expr {$x1 + $ring_x + 0.13}] [expr {$y1 - $deep_y}] \
        [expr {$x2 - $ring_x - 0.13}] [expr {$y1 + $deep_y}]

    # Set the bus edges
    # Every bus is 2 um of met1 over 2 um of met2 where it carries the whole
    # 1.33 A. It narrows with the current left as the strips draw their share,
    # down to 0.6 um.
    set full 2.0
    set least 0.6
    set anode_shares {0.1 0.2 0.2 0.2 0.2 0.1}
    set cathode_shares {0.2 0.2 0.2 0.2 0.2}
    set pad_east 2.0
    set collector_low [expr {$y1 + $cathode_end + 0.28}]
    set mup_high 21.7
    set vdd_low [expr {$y1 + $anode_end + 0.2}]
    set mdn_low [expr {$y4 + $ring_y + 0.13 + 0.1}]
    set pad_high 2.4
    set vss_high [expr {$y4 - $ring_y - 0.13 - 0.1}]

    # Place the stack diodes with their strips
    # The generator p-well margin is cut from 0.18 um to the 0.13 um tap to
    # n-well rule to keep the isolated p-wells small.
    # The generator draws no finger contacts, and every finger gets mcon and
    # via1 stacked on small met1 islands instead. A continuous met1 finger
    # beside each anode strip would add about 3 fF a diode.
    # Each diode's side is 1 where its anode bus lies north and -1 where it lies south.
    foreach {name x y side anode_reach cathode_reach} [list \
            D1 $x1 $y1 1 [expr {$collector_low + 0.3}] [expr {$mup_high - 0.3}] \
            D2 $x2 $y1 -1 [expr {$mup_high - 0.3}] [expr {$vdd_low + 0.3}] \
            D3 $x3 $y4 -1 [expr {$vss_high - 0.3}] [expr {$mdn_low + 0.3}] \
            D4 $x4 $y4 1 [expr {$mdn_low + 0.3}] [expr {$pad_high - 0.3}]] {
        apply $place X$name diode_pw2nd_05v5 $x $y 0 \
            {w 0.5 l 8.5 nx 5 doverlap 1 sub_surround 0.13 vias 0}
        foreach bar $bars {
            set center [expr {$x + $bar}]
            apply $rect mcon [expr {$center - 0.085}] [expr {$y - 4.59}] \
                [expr {$center + 0.085}] [expr {$y + 4.59}]
            set widths [expr {abs($bar) > 3.0 ? $outer_widths : $anode_widths}]
            apply $strip metal1 $center [expr {$y - $side * $anode_end}] \
                [expr {$y - $side * $thirds}] [expr {$y + $side * $thirds}] $anode_reach $widths
        }
        foreach finger $fingers {
            set center [expr {$x + $finger}]
            foreach island $islands {
                set middle [expr {$y + $island}]
                apply $rect mcon [expr {$center - 0.085}] [expr {$middle - 0.085}] \
                    [expr {$center + 0.085}] [expr {$middle + 0.085}]
                apply $rect metal1 [expr {$center - 0.16}] [expr {$middle - 0.13}] \
                    [expr {$center + 0.16}] [expr {$middle + 0.13}]
                apply $rect via1 [expr {$center - 0.13}] [expr {$middle - 0.13}] \
                    [expr {$center + 0.13}] [expr {$middle + 0.13}]
            }
            apply $strip metal2 $center [expr {$y + $side * $cathode_end}] \
                [expr {$y + $side * $thirds}] [expr {$y - $side * $thirds}] $cathode_reach $cathode_widths
        }
    }

    # List the strip positions of each diode from west to east
    foreach {name x} [list 1 $x1 2 $x2 3 $x3 4 $x4] {
        set anodes$name [lmap bar $bars {expr {$x + $bar}}]
        set cathodes$name [lmap finger $fingers {expr {$x + $finger}}]
    }

    # Run the PAD trunk and the D1 anode collector
    apply $bus 0 [expr {$pad_high - $full}] $pad_east [expr {$collector_low + $full}]
    apply $taper 0 [expr {$x1 + 3.575}] $collector_low 1 $anodes1 $anode_shares $full $least

    # Run the MUP bus from the D1 cathodes to the D2 anodes
    set mup_middle [expr {($x1 + $x2) / 2.0}]
    apply $taper $mup_middle [expr {$x1 - 3.0}] $mup_high -1 [lreverse $cathodes1] $cathode_shares $full $least
    apply $taper $mup_middle [expr {$x2 + 3.575}] $mup_high -1 $anodes2 $anode_shares $full $least

    # Bring MUP to the north edge along the D2 west strip
    set mup_x [expr {$x2 - 3.375}]
    apply $rect metal1 [expr {$mup_x - 0.115}] [expr {$y1 + 4.5}] [expr {$mup_x + 0.115}] [expr {$height - 1.0}]
    apply $rect metal1 [expr {$mup_x - 0.3}] [expr {$height - 1.0}] [expr {$mup_x + 0.115}] [expr {$height - 0.2}]
    apply $rect metal2 [expr {$x1 - 2.9}] [expr {$height - 1.0}] [expr {$mup_x + 0.115}] $height
    apply $rect via1 [expr {$mup_x - 0.27}] [expr {$height - 0.9}] [expr {$mup_x + 0.085}] [expr {$height - 0.3}]

    # Run the VDD plate to the north edge and down to the D3 ring
    # The ring is tied on its east side, since the MDN bus covers its north side.
    set vdd_west [expr {$x2 - 2.89}]
    set vdd_x 28.9
    set d3_ring_x [expr {$x3 + $deep_x + 0.03}]
    apply $rect metal2 $vdd_west $vdd_low [expr {$x2 + 3.36}] $height
    apply $rect metal2 $vdd_west [expr {$height - 1.0}] [expr {$vdd_x + 0.5}] $height
    apply $rect metal2 $vdd_x 8.6 [expr {$vdd_x + 0.5}] $height
    apply $rect metal1 [expr {$d3_ring_x - 0.115}] 8.6 [expr {$vdd_x + 0.5}] 9.6
    apply $rect mcon [expr {$d3_ring_x - 0.085}] 8.7 [expr {$d3_ring_x + 0.085}] 9.5
    apply $rect via1 [expr {$vdd_x + 0.05}] 8.7 [expr {$vdd_x + 0.45}] 9.5

    # Run the MDN bus from the D3 cathodes to the D4 anodes and tie the D4 ring
    set mdn_middle [expr {($x4 + $x3) / 2.0}]
    set mdn_east 28.6
    set d4_ring_x [expr {$x4 + $deep_x + 0.03}]
    apply $taper $mdn_middle [expr {$x4 - 3.575}] $mdn_low 1 [lreverse $anodes4] $anode_shares $full $least
    apply $taper $mdn_middle [expr {$x3 + 3.0}] $mdn_low 1 $cathodes3 $cathode_shares $full $least
    apply $rect metal2 [expr {$x3 + 3.0}] $mdn_low $mdn_east [expr {$mdn_low + $least}]
    apply $rect mcon [expr {$d4_ring_x - 0.085}] [expr {$mdn_low + 0.1}] \
        [expr {$d4_ring_x + 0.085}] [expr {$y4 + $deep_y}]

    # Bring MDN to the south edge
    apply $rect metal2 13.6 0 18.6 1.0
    apply $rect metal2 15.6 1.0 16.6 [expr {$mdn_low + 0.5}]

    # Run the D4 cathode bus to the PAD trunk
    apply $taper 0 [expr {$x4 + 3.0}] $pad_high -1 $cathodes4 $cathode_shares $full $least

    # Run the VSS bus to the south edge
    apply $bus [expr {$x3 - 3.49}] 0 [expr {$x3 + 3.49}] $vss_high

    # Place R_S along x and chain its segments
    set segment 16.0
    set head [expr {$segment / 2 + 1.08}]
    set resistor_x [expr {5.0 + $head + 1.07}]
    set resistor_y [expr {($y4 + $y1) / 2.0}]
    apply $place XRs res_generic_po $resistor_x $resistor_y 1 [list w 1 l $segment nx 3 guard 0]
    set west_head [expr {$resistor_x - $head}]
    set east_head [expr {$resistor_x + $head}]
    set segment_low [expr {$resistor_y - 1.21}]
    set segment_high [expr {$resistor_y + 1.21}]
    apply $rect metal1 $pad_east [expr {$segment_low - 0.45}] $west_head [expr {$segment_low + 0.45}]
    apply $rect metal1 [expr {$east_head - 1.0}] [expr {$segment_low - 0.45}] \
        [expr {$east_head + 1.0}] [expr {$resistor_y + 0.45}]
    apply $rect metal1 [expr {$west_head - 1.0}] [expr {$resistor_y - 0.45}] \
        [expr {$west_head + 1.0}] [expr {$segment_high + 0.45}]

    # Place the secondary pair and the bleeders
    set diode_x 31.5
    set fet_x 32.0
    set vdd_sec_x 35.1
    set vss_sec_x 36.5
    set sec_dn_y 12.5
    set sec_up_y 24.5
    set bleed_up_y 30.0
    set bleed_dn_y 6.0
    apply $place XDsec_dn diode_pw2nd_05v5 $diode_x $sec_dn_y 0 {w 1.5 l 3.5}
    apply $place XDsec_up diode_pd2nw_05v5 $diode_x $sec_up_y 0 {w 1.5 l 3.5}
    apply $place XMbleed_up pfet_01v8 $fet_x $bleed_up_y 0 {w 0.42 l 3 viagr 100}
    apply $place XMbleed_dn nfet_01v8 $fet_x $bleed_dn_y 0 {w 0.42 l 3 viagr 100}

    # Run VDD_SEC and VSS_SEC
    apply $rect metal2 $vdd_sec_x [expr {$bleed_dn_y + 1.3}] [expr {$vdd_sec_x + 1.0}] $height
    apply $rect metal2 $vss_sec_x 0 [expr {$vss_sec_x + 1.0}] [expr {$bleed_up_y + 1.95}]

    # Run IN to the secondary pair and the east edge
    apply $rect metal1 [expr {$east_head - 1.0}] [expr {$segment_high - 0.45}] $width [expr {$segment_high + 0.45}]
    apply $rect metal1 [expr {$diode_x - 0.4}] $sec_dn_y [expr {$diode_x + 0.4}] $sec_up_y
    apply $rect metal2 [expr {$width - 1.1}] [expr {$segment_high - 0.5}] $width [expr {$segment_high + 0.5}]
    apply $rect via1 [expr {$width - 1.0}] [expr {$segment_high - 0.4}] [expr {$width - 0.1}] [expr {$segment_high + 0.4}]

    # Tie the secondary diode rings
    set ring [expr {$diode_x + 1.175}]
    foreach {y line} [list $sec_dn_y $vss_sec_x $sec_up_y $vdd_sec_x] {
        apply $rect mcon [expr {$ring - 0.085}] [expr {$y - 1.5}] [expr {$ring + 0.085}] [expr {$y + 1.5}]
        apply $rect metal1 [expr {$ring - 0.145}] [expr {$y - 1.56}] [expr {$ring + 0.145}] [expr {$y + 1.56}]
        apply $rect metal1 [expr {$ring - 0.145}] [expr {$y - 0.4}] [expr {$line + 1.0}] [expr {$y + 0.4}]
        apply $rect via1 [expr {$line + 0.1}] [expr {$y - 0.35}] [expr {$line + 0.9}] [expr {$y + 0.35}]
    }

    # Feed MUP to the pull-up drain, tying the shared ring on the way
    set shared_ring_x [expr {$x2 + $deep_x + 0.03}]
    apply $rect metal1 [expr {$x2 + 3.375 - 0.115}] [expr {$bleed_up_y - 0.4}] [expr {$fet_x - 3.0}] [expr {$bleed_up_y + 0.4}]
    apply $rect metal1 [expr {$fet_x - 3.0}] [expr {$bleed_up_y - 0.21}] [expr {$fet_x - 1.53}] [expr {$bleed_up_y + 0.21}]
    apply $rect mcon [expr {$shared_ring_x - 0.085}] [expr {$bleed_up_y - 0.3}] \
        [expr {$shared_ring_x + 0.085}] [expr {$bleed_up_y + 0.3}]

    # Feed MDN to the pull-down drain
    apply $rect metal2 [expr {$mdn_east - 0.4}] [expr {$bleed_dn_y - 0.4}] $mdn_east [expr {$mdn_low + 0.5}]
    apply $rect metal2 [expr {$mdn_east - 0.4}] [expr {$bleed_dn_y - 0.4}] [expr {$fet_x - 2.3}] [expr {$bleed_dn_y + 0.4}]
    apply $rect metal1 [expr {$fet_x - 3.1}] [expr {$bleed_dn_y - 0.21}] [expr {$fet_x - 1.53}] [expr {$bleed_dn_y + 0.21}]
    apply $rect via1 [expr {$fet_x - 3.0}] [expr {$bleed_dn_y - 0.15}] [expr {$fet_x - 2.4}] [expr {$bleed_dn_y + 0.15}]

    # Tie the bleeder sources and gates
    foreach {y source gate} [list $bleed_up_y $vdd_sec_x $vss_sec_x $bleed_dn_y $vss_sec_x $vdd_sec_x] {
        apply $rect metal1 [expr {$fet_x + 1.53}] [expr {$y - 0.21}] [expr {$source + 1.0}] [expr {$y + 0.21}]
        apply $rect via1 [expr {$source + 0.1}] [expr {$y - 0.15}] [expr {$source + 0.9}] [expr {$y + 0.15}]
        apply $rect metal1 [expr {$fet_x - 0.3}] [expr {$y + 0.4}] [expr {$fet_x + 0.3}] [expr {$y + 1.95}]
        apply $rect metal1 [expr {$fet_x - 0.3}] [expr {$y + 1.55}] [expr {$gate + 1.0}] [expr {$y + 1.95}]
        apply $rect via1 [expr {$gate + 0.1}] [expr {$y + 1.6}] [expr {$gate + 0.9}] [expr {$y + 1.9}]
    }

    # Label the ports in schematic order
    set index 0
    foreach {name x_low y_low x_high y_high} [list \
            PAD 0 [expr {$y4 + 5.5}] 1.0 [expr {$y1 - 5.5}] \
            IN [expr {$width - 1.0}] [expr {$segment_high - 0.4}] $width [expr {$segment_high + 0.4}] \
            MUP [expr {$x1 - 2.9}] [expr {$height - 1.0}] [expr {$x1 + 3.4}] $height \
            MDN 13.6 0 18.6 1.0 \
            VDD [expr {$x2 - 2.89}] [expr {$height - 1.0}] [expr {$x2 + 3.36}] $height \
            VSS [expr {$x3 - 3.49}] 0 [expr {$x3 + 3.49}] 1.0 \
            VDD_SEC $vdd_sec_x [expr {$height - 1.0}] [expr {$vdd_sec_x + 1.0}] $height \
            VSS_SEC $vss_sec_x 0 [expr {$vss_sec_x + 1.0}] 1.0] {
        box values $x_low $y_low $x_high $y_high
        label $name c metal2
        port make [incr index]
    }

    select top cell
    units {*}$saved_units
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

    # Fill a rectangle given by two corners
    proc rect {layer x1 y1 x2 y2} {
        box values [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
        paint $layer
    }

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

# Paint a rectangle
proc core_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port on a patch of metal in the top cell
proc core_port {name layer index x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw_core {} {
    drc off
    draw_esd_network
    draw_rx_input_pair
    load core -silent
    units microns
    snap internal

    # Stack the pad networks with PADN's flipped, so both lower stacks face the gap
    set width 39.0
    set height 34.5
    set gap 2.0
    set north [expr {$height + $gap}]
    set top [expr {$north + $height}]
    box values 0 0 0 0
    getcell esd_network v
    identify Xesdn
    box values 0 $north 0 $north
    getcell esd_network
    identify Xesdp

    # Place the pair east of the gap, mirrored about the same line as the networks
    set middle [expr {$height + $gap / 2.0}]
    set pair_west 44.0
    set pair_x [expr {$pair_west + 6.425}]
    box values 0 0 0 0
    getcell rx_input_pair
    identify Xpair
    select cell Xpair
    set bounds [box values]
    move e [expr {$pair_x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {$middle - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear

    # Bridge the lower-stack grounds across the gap
    core_rect metal2 20.67 $height 27.65 $north
    core_rect metal2 36.5 $height 37.5 $north

    # Run each gate line from its network to the pair
    set in_low 18.8
    set in_high 19.6
    foreach {y_in y_gate} [list [expr {$north + $in_low}] [expr {$middle + 10.0}] \
            [expr {$height - $in_high}] [expr {$middle - 10.0}]] {
        set y_high [expr {$y_in + 0.8}]
        core_rect metal2 [expr {$width - 1.0}] $y_in 41.4 $y_high
        core_rect metal2 40.6 [expr {min($y_in, $y_gate - 0.2)}] 41.4 [expr {max($y_high, $y_gate + 0.2)}]
        core_rect metal2 40.6 [expr {$y_gate - 0.2}] $pair_west [expr {$y_gate + 0.2}]
    }

    # Ring VDD_ESD on met3 to the west and VDD_SEC to the east
    foreach {x1 x2 far} {13.76 20.01 -3.0 35.1 36.1 62.0} {
        set strap_low [expr {min($far, $x1)}]
        set strap_high [expr {max($far + 2.0, $x2)}]
        core_rect metal2 $x1 $top $x2 [expr {$top + 2.0}]
        core_rect via2 [expr {$x1 + 0.2}] [expr {$top + 0.7}] [expr {$x2 - 0.2}] [expr {$top + 1.8}]
        core_rect metal3 $strap_low [expr {$top + 0.5}] $strap_high [expr {$top + 2.5}]
        core_rect metal2 $x1 -2.0 $x2 0
        core_rect via2 [expr {$x1 + 0.2}] -1.8 [expr {$x2 - 0.2}] -0.7
        core_rect metal3 $strap_low -2.5 $strap_high -0.5
        core_rect metal3 $far -2.5 [expr {$far + 2.0}] [expr {$top + 2.5}]
    }

    # Label the core's ports in the schematic's order
    set pair_east [expr {$pair_west + 12.85}]
    set index 0
    foreach {name layer x1 y1 x2 y2} [list \
            PADP metal2 0 [expr {$north + 15.0}] 1.0 [expr {$north + 16.0}] \
            PADN metal2 0 [expr {$height - 16.0}] 1.0 [expr {$height - 15.0}] \
            INP metal2 40.6 [expr {$middle + 9.8}] 41.4 [expr {$middle + 10.2}] \
            INN metal2 40.6 [expr {$middle - 10.2}] 41.4 [expr {$middle - 9.8}] \
            MUPP metal2 5.72 [expr {$top - 1.0}] 12.02 $top \
            MDNP metal2 13.6 $north 18.6 [expr {$north + 0.5}] \
            MUPN metal2 5.72 0 12.02 1.0 \
            MDNN metal2 13.6 [expr {$height - 0.5}] 18.6 $height \
            DRAINP metal2 [expr {$pair_east - 0.4}] [expr {$middle + 7.2}] $pair_east [expr {$middle + 7.6}] \
            DRAINN metal2 [expr {$pair_east - 0.4}] [expr {$middle - 7.6}] $pair_east [expr {$middle - 7.2}] \
            TAIL metal2 [expr {$pair_east - 0.4}] [expr {$middle - 0.2}] $pair_east [expr {$middle + 0.2}] \
            VDD_ESD metal3 -3.0 20.0 -1.0 21.0 \
            VSS_ESD metal2 20.67 $height 27.65 $north \
            VDD_SEC metal3 62.0 20.0 64.0 21.0 \
            VSS_SEC metal2 36.5 $height 37.5 $north \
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
