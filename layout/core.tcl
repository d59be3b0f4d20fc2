# lobtdc front-end layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# LAYOUT_CELLS (space separated) limits the cells drawn; by default all four.

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout]
file mkdir $output
cd $output

drc off
snap internal

# Common drawing steps

# Place a kit device with its lower left corner at x y (um); returns the instance name
proc place_device {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set lower [box values]
    set dx [expr {round($x * 200) - [lindex $lower 0]}]
    set dy [expr {round($y * 200) - [lindex $lower 1]}]
    move e ${dx}i
    move n ${dy}i
    select clear
    return $name
}

# Bounding box of an instance in um: llx lly urx ury
proc instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    lmap value $values {expr {$value / 200.0}}
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint one via1 with its metal surround, centred on x y (um)
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a via1 array in um with its metal 1 and metal 2 stretched along the long side
proc via1_box {x1 y1 x2 y2} {
    set grow 0.05
    if {$x2 - $x1 >= $y2 - $y1} {
        rect m1 [expr {$x1 - $grow}] $y1 [expr {$x2 + $grow}] $y2
        rect m2 [expr {$x1 - $grow}] $y1 [expr {$x2 + $grow}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]
        rect m2 $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# Label a port on metal; index follows the schematic's port order
proc port_label {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Start an empty top cell
# A .mag left by an earlier run names device cells that were never saved, so
# it is removed before the cell is made again.
proc start_cell {cell} {
    file delete -force $cell.mag
    load $cell -silent
    box 0um 0um 0um 0um
}

# Write the cell and its device subcells as GDS
proc write_cell {cell} {
    select top cell
    save $cell
    file delete -force $cell.gds
    gds write $cell.gds
    if {![file exists $cell.gds] || [file size $cell.gds] == 0} {
        puts stderr "layout: writing $cell.gds failed"
        exit 1
    }
    puts "layout: wrote [file join [pwd] $cell.gds]"
}

# MIM capacitor array

proc draw_lobtdc_cap {} {
    set columns 11
    set rows 15
    set frame 4.0
    set strap 5.0
    set west [expr {$strap + 2.0}]

    # Make one unit and take its cell, centred on its bottom plate
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 30 l 30
    set unit [instance list celldef unit]
    select cell unit
    delete

    # Place the units turned so that each bottom-plate contact lies on the
    # unit's north side, which leaves the rows free for the top-plate straps.
    # A turned bottom plate is 30.4 x 31.86 um, and plates sit 1.2 um apart as
    # in the generator's own arrays.
    set half_x 15.2
    set half_y 15.93
    set pitch_x [expr {2 * $half_x + 1.2}]
    set pitch_y [expr {2 * $half_y + 1.2}]
    set left [expr {$west + $half_x}]
    set bottom [expr {$frame + $half_y}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * $pitch_x}]
            set y [expr {$bottom + $row * $pitch_y}]
            box 0um 0um 0um 0um
            getcell $unit 270 child 0 0 parent ${x}um ${y}um
        }
    }
    select clear
    set right [expr {$left + ($columns - 1) * $pitch_x + $half_x}]
    set top [expr {$bottom + ($rows - 1) * $pitch_y + $half_y}]
    set width [expr {$right + $frame}]
    set edge [expr {$strap + 0.5}]
    set height [expr {$top + $frame}]

    # Fill the gaps between bottom plates and close the VSS frame
    # The fill overlaps each plate by 0.1 um and stays clear of the MIM layer.
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$left + $column * $pitch_x - $half_x}]
        rect m3 [expr {$x - 1.3}] 0 [expr {$x + 0.1}] $height
    }
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch_y - $half_y}]
        rect m3 $edge [expr {$y - 1.3}] $width [expr {$y + 0.1}]
    }
    rect m3 $edge 0 $width [expr {$frame + 0.1}]
    rect m3 $edge [expr {$top - 0.1}] $width $height
    rect m3 $edge 0 [expr {$west + 0.1}] $height
    rect m3 [expr {$right - 0.1}] 0 $width $height

    # Join each row of top plates to the SENSE strap on the west edge
    # The strap stays off the VSS frame and the row straps are kept narrow
    # over the gaps, to hold down the wiring capacitance on SENSE. The top
    # plate's centre sits 0.73 um south of the unit centre.
    rect m4 0 0 $strap $height
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch_y - 0.73}]
        rect m4 0 [expr {$y - 1.5}] [expr {$right - 2.0}] [expr {$y + 1.5}]
    }

    # Label ports
    port_label SENSE 1 m4 0 [expr {$height - 2.0}] $strap $height
    port_label VSS 2 m3 [expr {$width - 3.0}] 0 $width 2.0
}

# Pin pull-down pair

proc draw_lobtdc_pulldown {} {
    set pitch 0.55
    set fingers 94 ;# 46 for each switch and a dummy at each end

    # Place both switches as one row of fingers in one guard ring
    # The generator puts gate-contact metal 3.16 to 3.39 um and the guard ring
    # 26.42 um from the centre of this device, and the offsets below follow it.
    # Finger order: dummy, (xntc xntc xref xref) x 23, dummy
    place_device sky130_fd_pr__nfet_01v8 xpair 0.5 1.15 w 6 l 0.26 nf $fingers \
        guard 1 viagl 100 viagr 100
    lassign [instance_box xpair] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # Find gate k and diffusion j centres
    set gate {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gate [expr {$cx + ($k - ($fingers - 1) / 2.0) * $pitch}]
    }
    set diff {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend diff [expr {$cx + ($j - $fingers / 2.0) * $pitch}]
    }

    # Draw source, drain and gate straps
    set span 26.8
    set gate_span 25.2
    rect m2 [expr {$cx - $span}] [expr {$cy + 1.3}] [expr {$cx + $span}] [expr {$cy + 2.9}]
    rect m2 [expr {$cx - $span}] [expr {$cy - 0.8}] [expr {$cx + $span}] [expr {$cy + 0.8}]
    rect m2 [expr {$cx - $span}] [expr {$cy - 2.9}] [expr {$cx + $span}] [expr {$cy - 1.3}]
    rect m2 [expr {$cx - $gate_span}] [expr {$cy + 4.3}] [expr {$cx + $gate_span}] [expr {$cy + 4.95}]
    rect m2 [expr {$cx - $gate_span}] [expr {$cy - 4.95}] [expr {$cx + $gate_span}] [expr {$cy - 4.3}]

    # Double each drain strap in metal3 to keep its resistance out of Ron
    foreach {low high} {0.35 2.9 -2.9 -0.35} {
        rect m3 [expr {$cx - $span}] [expr {$cy + $low}] [expr {$cx + $span}] [expr {$cy + $high}]
    }
    foreach {low high} {1.6 2.6 -2.6 -1.6} {
        rect via2 [expr {$cx - $span + 0.3}] [expr {$cy + $low}] [expr {$cx + $span - 0.3}] [expr {$cy + $high}]
    }

    # Grow every gate contact's metal to the minimum metal1 area
    foreach x $gate {
        rect m1 [expr {$x - 0.145}] [expr {$cy + 3.16}] [expr {$x + 0.145}] [expr {$cy + 3.47}]
        rect m1 [expr {$x - 0.145}] [expr {$cy - 3.47}] [expr {$x + 0.145}] [expr {$cy - 3.16}]
    }

    # Tie every source to VSS
    for {set j 1} {$j < $fingers} {incr j 2} {
        via1_pad [lindex $diff $j] $cy
    }

    # Tie each unit's drain and gate pair to its own switch
    for {set unit 0} {$unit < ($fingers - 2) / 2} {incr unit} {
        set j [expr {2 * $unit + 2}]
        set x [lindex $diff $j]
        set side [expr {$unit % 2 == 0 ? 1 : -1}]
        via1_pad $x [expr {$cy + $side * 2.1}]
        set inner [expr {$cy + $side * 3.16}]
        set outer [expr {$cy + $side * 4.78}]
        rect m1 [expr {$x - 0.42}] [expr {min($inner, $outer)}] [expr {$x + 0.42}] [expr {max($inner, $outer)}]
        via1_pad $x [expr {$cy + $side * 4.62}]
    }

    # Tie each dummy's gate and outer diffusion to VSS
    foreach {j k direction} [list 0 0 1 $fingers [expr {$fingers - 1}] -1] {
        set xd [lindex $diff $j]
        set xg [lindex $gate $k]
        rect m1 [expr {$xd - 0.115}] [expr {$cy + 2.9}] [expr {$xd + 0.115}] [expr {$cy + 3.39}]
        rect m1 [expr {min($xd - $direction * 0.115, $xg + $direction * 0.145)}] [expr {$cy + 3.16}] \
            [expr {max($xd - $direction * 0.115, $xg + $direction * 0.145)}] [expr {$cy + 3.39}]
        via1_pad $xd $cy
    }

    # Tie the guard ring to VSS
    set ring 26.42
    via1_pad [expr {$cx - $ring}] $cy
    via1_pad [expr {$cx + $ring}] $cy

    # Label ports on their straps
    set right [expr {$cx + $span}]
    port_label NTC 1 m3 [expr {$right - 0.6}] [expr {$cy + 0.35}] $right [expr {$cy + 2.9}]
    port_label REF 2 m3 [expr {$right - 0.6}] [expr {$cy - 2.9}] $right [expr {$cy - 0.35}]
    set gate_right [expr {$cx + $gate_span}]
    port_label PD_NTC 3 m2 [expr {$gate_right - 0.6}] [expr {$cy + 4.3}] $gate_right [expr {$cy + 4.95}]
    port_label PD_REF 4 m2 [expr {$gate_right - 0.6}] [expr {$cy - 4.95}] $gate_right [expr {$cy - 4.3}]
    set left [expr {$cx - $span}]
    port_label VSS 5 m2 $left [expr {$cy - 0.8}] [expr {$left + 0.6}] [expr {$cy + 0.8}]
}

# Precharge switch

proc draw_lobtdc_precharge {} {
    set width 6
    set length 0.3
    set fingers 8
    set pitch [expr {$length + 0.29}]
    set gate_contact 0.32
    set ring_inset 0.265
    set overhang 1.5

    # Place the switch with a metal 1 tap on the right side of its ring
    place_device sky130_fd_pr__pfet_01v8_hvt xswitch $overhang 0 \
        w $width l $length nf $fingers guard 1 viagr 100
    lassign [instance_box xswitch] left bottom right top
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set half [expr {$width / 2.0}]

    # Join the gate contacts into PRE_B
    set first_gate [expr {$cx - ($fingers - 1) * $pitch / 2.0}]
    set last_gate [expr {$cx + ($fingers - 1) * $pitch / 2.0}]
    set gate_y [expr {$cy + $half + $gate_contact}]
    port_label PRE_B 2 m1 [expr {$left - $overhang}] [expr {$gate_y - 0.115}] \
        [expr {$last_gate + 0.145}] [expr {$gate_y + 0.115}]

    # Join the lower gate contacts too, because a lone contact pad is below the metal 1 minimum area
    set gate_y [expr {$cy - $half - $gate_contact}]
    rect m1 [expr {$first_gate - 0.145}] [expr {$gate_y - 0.115}] \
        [expr {$last_gate + 0.145}] [expr {$gate_y + 0.115}]

    # Strap even stripes to VDD above the centre, odd ones to SENSE below
    set strap_inner 0.3
    set strap_outer [expr {$half - 0.1}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$cx + ($stripe - $fingers / 2.0) * $pitch}]
        if {$stripe % 2 == 0} {
            via1_box [expr {$x - 0.13}] [expr {$cy + $strap_inner + 0.05}] \
                [expr {$x + 0.13}] [expr {$cy + $strap_outer - 0.05}]
        } else {
            via1_box [expr {$x - 0.13}] [expr {$cy - $strap_outer + 0.05}] \
                [expr {$x + 0.13}] [expr {$cy - $strap_inner - 0.05}]
        }
    }

    # Tie the ring to the VDD strap
    set ring_x [expr {$right - $ring_inset}]
    via1_box [expr {$ring_x - 0.13}] [expr {$cy + $strap_inner + 0.05}] \
        [expr {$ring_x + 0.13}] [expr {$cy + $strap_outer - 0.05}]

    # Run both straps out of the well
    set first_stripe [expr {$cx - $fingers * $pitch / 2.0}]
    set last_sense [expr {$cx + ($fingers / 2.0 - 1) * $pitch}]
    port_label SENSE 1 m2 [expr {$left - $overhang}] [expr {$cy - $strap_outer}] \
        [expr {$last_sense + 0.18}] [expr {$cy - $strap_inner}]
    port_label VDD 3 m2 [expr {$first_stripe - 0.18}] [expr {$cy + $strap_inner}] \
        [expr {$right + $overhang}] [expr {$cy + $strap_outer}]
}

# Schmitt trigger

# Paint a vertical metal 1 stub of the given width in um
proc schmitt_stub {x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Drop a stub from y to a metal 2 track centred at track_y and via it there
proc schmitt_drop {x y track_y} {
    schmitt_stub $x $y $track_y 0.23
    via1_box [expr {$x - 0.13}] [expr {$track_y - 0.15}] [expr {$x + 0.13}] [expr {$track_y + 0.15}]
}

proc draw_lobtdc_schmitt {} {
    set ring_inset 0.265
    set track 0.4
    set track_pitch 0.8
    set wide_pitch 1.2
    set margin 1.5

    # Place the filter capacitors in a row with abutting guard rings
    set cap_width 20
    set cap_length 20
    set x 0
    set caps {}
    foreach name {xcfilt1 xcfilt2 xcfilt3} {
        place_device sky130_fd_pr__nfet_01v8 $name $x 0 w $cap_width l $cap_length nf 1 \
            guard 1 viagl 100 viagr 100
        lappend caps $name
        set x [lindex [instance_box $name] 2]
    }
    set cap_top [lindex [instance_box xcfilt1] 3]

    # Set the lower channel tracks: VF nearest the capacitors, then VSS, then the internal nets
    set level(VF) [expr {$cap_top + 0.6 + $track / 2.0}]
    set level(VSS) [expr {$level(VF) + $track_pitch}]
    foreach net {X Y OUT} {
        set level($net) [expr {$level(VSS) + $wide_pitch}]
    }
    foreach net {VF VSS X Y OUT IN GATE_OUT} {
        set reach($net) {}
    }

    # Tie capacitor channels and rings to VSS, and gates to VF through metal 2
    set half_length [expr {$cap_length / 2.0}]
    set half_width [expr {$cap_width / 2.0}]
    set previous_ring {}
    foreach name $caps {
        lassign [instance_box $name] left bottom right top
        set cx [expr {($left + $right) / 2.0}]
        set cy [expr {($bottom + $top) / 2.0}]
        set stripe [expr {$half_length + 0.145}]
        set ring [expr {($right - $left) / 2.0 - $ring_inset}]
        rect m1 [expr {$cx - $ring}] [expr {$cy - $half_width}] [expr {$cx - $stripe}] [expr {$cy + $half_width}]
        rect m1 [expr {$cx + $stripe}] [expr {$cy - $half_width}] [expr {$cx + $ring}] [expr {$cy + $half_width}]
        if {$previous_ring ne ""} {
            rect m1 $previous_ring [expr {$cy - $half_width}] [expr {$cx - $ring}] [expr {$cy + $half_width}]
        }
        set previous_ring [expr {$cx + $ring}]

        # Lift the top gate contact to the VF track
        set pad [expr {$cy + $half_width + 0.275}]
        via1_box [expr {$cx - 1}] [expr {$pad - 0.115}] [expr {$cx + 1}] [expr {$pad + 0.145}]
        rect m2 [expr {$cx - 1.05}] [expr {$pad - 0.115}] [expr {$cx + 1.05}] $level(VF)
        lappend reach(VF) [expr {$cx - 1.05}] [expr {$cx + 1.05}]
    }
    lassign [instance_box xcfilt1] left bottom right top
    set tie [expr {$left + $ring_inset}]
    schmitt_drop $tie [expr {($bottom + $top) / 2.0}] $level(VSS)
    lappend reach(VSS) $tie

    # Trigger row, left to right: name, kit device, W, L, fingers, gate net, stripe nets
    # X, Y and OUT share one track level, so keep the order in which their spans do not overlap.
    # xn1 (16.5 um) is split into six fingers to stay no taller than xn2.
    set row {
        xn1 nfet_01v8_lvt 2.75 0.35 6 IN {VSS Y}
        xn3 nfet_01v8 0.42 0.5 1 GATE_OUT {VF Y}
        xn2 nfet_01v8_lvt 2.8 0.5 1 IN {Y OUT}
        xp2 pfet_01v8_lvt 2.75 0.35 1 IN {OUT X}
        xp3 pfet_01v8 0.6 0.15 1 GATE_OUT {X VSS}
        xp1 pfet_01v8_lvt 1 0.35 1 IN {X VF}
    }
    set row_bottom [expr {$level(OUT) + $track / 2.0 + 0.5}]
    set x $margin
    set row_top $row_bottom
    set well_left {}
    set gates {}
    foreach {name device width length fingers gate nets} $row {
        set kind [string index $device 0]
        if {$kind eq "p" && $well_left eq ""} {
            set out_link [expr {$x + 0.1}]
            set x [expr {$x + 0.6}]
            set well_left $x
        }
        place_device sky130_fd_pr__$device $name $x $row_bottom \
            w $width l $length nf $fingers guard 1 viagl 100 botc 0
        lassign [instance_box $name] left bottom right top
        set row_top [expr {max($row_top, $top)}]
        set contact [expr {$kind eq "n" ? 0.275 : 0.32}]
        set cx [expr {($left + $right) / 2.0}]
        set pitch [expr {$length + 0.29}]
        set half [expr {$width / 2.0}]

        # Find the channel centre, which sits below the ring centre because only the top gate contact is drawn
        set cy [expr {($bottom + $top - $contact - 0.035) / 2.0}]

        # Drop each stripe to its net's track
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set sx [expr {$cx + ($stripe - $fingers / 2.0) * $pitch}]
            set net [lindex $nets [expr {$stripe % 2}]]
            schmitt_drop $sx $cy $level($net)
            lappend reach($net) $sx
        }

        # Drop the guard ring to its rail
        set rail [expr {$kind eq "n" ? "VSS" : "VF"}]
        set tie [expr {$left + $ring_inset}]
        schmitt_drop $tie $cy $level($rail)
        lappend reach($rail) $tie

        # Note the gate contacts for the upper channel
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {$cx + ($finger - ($fingers - 1) / 2.0) * $pitch}]
            lappend gates [list $gx [expr {$cy + $half + $contact}] $gate]
        }
        set x [expr {$right + 0.6}]
    }
    set well_right [expr {$x - 0.6}]

    # Merge the PMOS wells into one
    rect nwell $well_left $row_bottom $well_right $row_top

    # Place the filter resistor beside the PMOS with its ends on VF below and VDD above
    set resistor_length 1.2
    place_device sky130_fd_pr__res_high_po_1p41 xrfilt [expr {$x + 0.6}] $row_bottom \
        l $resistor_length guard 1 viagl 100
    lassign [instance_box xrfilt] left bottom right top
    set rx [expr {($left + $right) / 2.0}]
    set ry [expr {($bottom + $top) / 2.0}]
    set end [expr {$resistor_length / 2.0 + 0.3}]
    schmitt_drop $rx [expr {$ry - $end}] $level(VF)
    lappend reach(VF) $rx
    set tie [expr {$left + $ring_inset}]
    schmitt_drop $tie $ry $level(VSS)
    lappend reach(VSS) $tie

    # Set the upper channel tracks, OUT nearer the row and apart from IN
    set level(GATE_OUT) [expr {$row_top + 0.5 + $track / 2.0}]
    set level(IN) [expr {$level(GATE_OUT) + $wide_pitch}]
    foreach entry $gates {
        lassign $entry gx gy net
        schmitt_drop $gx $gy $level($net)
        lappend reach($net) $gx
    }

    # Link the OUT drains to the OUT gates between the NMOS and the PMOS
    lappend reach(OUT) $out_link
    lappend reach(GATE_OUT) $out_link
    schmitt_drop $out_link $level(GATE_OUT) $level(OUT)
    via1_box [expr {$out_link - 0.13}] [expr {$level(GATE_OUT) - 0.15}] \
        [expr {$out_link + 0.13}] [expr {$level(GATE_OUT) + 0.15}]

    # Paint the tracks over their reach
    foreach net {X Y OUT VF} {
        set xs [lsort -real $reach($net)]
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$level($net) - $track / 2.0}] \
            [expr {[lindex $xs end] + 0.13}] [expr {$level($net) + $track / 2.0}]
    }
    set xs [lsort -real $reach(VSS)]
    port_label VSS 4 m2 [expr {[lindex $xs 0] - 0.13}] [expr {$level(VSS) - $track / 2.0}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$level(VSS) + $track / 2.0}]
    set xs [lsort -real $reach(IN)]
    port_label IN 1 m2 0 [expr {$level(IN) - $track / 2.0}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$level(IN) + $track / 2.0}]
    set xs [lsort -real $reach(GATE_OUT)]
    port_label OUT 2 m2 [expr {[lindex $xs 0] - 0.13}] [expr {$level(GATE_OUT) - $track / 2.0}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$level(GATE_OUT) + $track / 2.0}]

    # Bring VDD up from the resistor past the upper channel
    set supply_top [expr {$level(IN) + 1.2}]
    schmitt_stub $rx [expr {$ry + $end}] $supply_top 0.23
    port_label VDD 3 m1 [expr {$rx - 0.3}] [expr {$supply_top - 0.6}] [expr {$rx + 0.3}] $supply_top
}


# Draw each cell
set cells {lobtdc_cap lobtdc_pulldown lobtdc_precharge lobtdc_schmitt}
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set cells $env(LAYOUT_CELLS)
}
foreach cell $cells {
    if {[info commands draw_$cell] eq ""} {
        puts stderr "layout: no procedure draws $cell"
        exit 1
    }
    puts "layout: drawing $cell"
    start_cell $cell
    draw_$cell
    write_cell $cell
}
quit -noprompt
