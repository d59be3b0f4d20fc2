# lobtdc front-end layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# LAYOUT_CELLS (space separated) limits the cells drawn; by default the four
# leaf cells and the assembled front end. LAYOUT_SIZES names another size table.

set root [file normalize [file join [file dirname [info script]] ..]]
set sizes [file join $root layout sizes.tcl]
if {[info exists env(LAYOUT_SIZES)] && $env(LAYOUT_SIZES) ne ""} {
    set sizes [file normalize $env(LAYOUT_SIZES)]
}
source $sizes
set output [file join $root build layout]
if {[info exists env(LAYOUT_OUTPUT)] && $env(LAYOUT_OUTPUT) ne ""} {
    set output [file normalize $env(LAYOUT_OUTPUT)]
}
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

# Paint a via array in um with both of its metals grown around it
proc via_rect {via x1 y1 x2 y2} {
    lassign [dict get {via1 {m1 m2 0.03} via2 {m2 m3 0.1} via3 {m3 m4 0.1} via4 {m4 m5 0.21}} $via] lower upper grow
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $via $x1 $y1 $x2 $y2
}

# Stack single vias from one metal to another, centred on x y (um)
proc via_stack {from to x y} {
    set sizes {via1 0.26 via2 0.32 via3 0.32 via4 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set via via$level
        set half [expr {[dict get $sizes $via] / 2.0}]
        via_rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Label a port on metal; index follows the schematic's port order
# The rectangle is kept in pins, so that the assembly can find each port.
proc port_label {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
    dict set ::pins $::current_cell $name [list $layer $x1 $y1 $x2 $y2]
}

# Note a landing place in the current cell that the assembly wires to
proc mark {name layer x1 y1 x2 y2} {
    dict set ::pins $::current_cell $name [list $layer $x1 $y1 $x2 $y2]
}

# Start an empty top cell
# A .mag left by an earlier run names device cells that were never saved, so
# it is removed before the cell is made again.
proc start_cell {cell} {
    set ::current_cell $cell
    file delete -force $cell.mag
    load $cell -silent
    box 0um 0um 0um 0um
}

# Write the cell and its device subcells as GDS
proc write_cell {cell} {
    select top cell
    dict set ::cell_box $cell [lmap value [box values] {expr {$value / 200.0}}]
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
    set columns [dict get $::array columns]
    set rows [dict get $::array rows]
    set frame 4.0
    set strap 5.0
    set west [expr {$strap + 2.0}]
    if {$rows * $columns != [dict get $::array units]} {
        puts stderr "layout: $rows rows of $columns units differ from [dict get $::array units] units"
        exit 1
    }

    # Make one unit and take its cell and its size
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit \
        w [dict get $::array width] l [dict get $::array length]
    set unit [instance list celldef unit]
    lassign [instance_box unit] x1 y1 x2 y2
    select cell unit
    delete

    # Place the units turned so that each bottom-plate contact lies on the
    # unit's north side, which leaves the rows free for the top-plate straps.
    # Plates sit 1.2 um apart as in the generator's own arrays. The bottom
    # plate's contact strip lengthens it on one side, so the top plate's centre
    # sits south of the turned unit's centre by half the difference.
    set half_x [expr {($y2 - $y1) / 2.0}]
    set half_y [expr {($x2 - $x1) / 2.0}]
    set plate_offset [expr {$half_y - $half_x}]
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
    # over the gaps, to hold down the wiring capacitance on SENSE.
    rect m4 0 0 $strap $height
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch_y - $plate_offset}]
        rect m4 0 [expr {$y - 1.5}] [expr {$right - 2.0}] [expr {$y + 1.5}]
    }

    # Label ports
    port_label SENSE 1 m4 0 [expr {$height - 2.0}] $strap $height
    port_label VSS 2 m3 [expr {$width - 3.0}] 0 $width 2.0
    mark strap m4 0 0 $strap $height
    mark frame m3 $edge 0 $width [expr {$frame + 0.1}]
    puts "layout: MIM unit [format %.2f [expr {2 * $half_x}]] x [format %.2f [expr {2 * $half_y}]] um turned, pitch [format %.2f $pitch_x] x [format %.2f $pitch_y] um"
}

# Pin pull-down pair

proc draw_lobtdc_pulldown {} {
    set cell lobtdc_pulldown
    set width [finger_width $cell xntc]
    set length [size $cell xntc l]
    set fingers [expr {2 * [size $cell xntc nf] + 2}]
    set pitch [expr {$length + 0.29}]
    set half [expr {$width / 2.0}]

    # Set the rows above and below the channel centre
    # The generator centres each gate contact 0.275 um beyond the channel.
    set contact [expr {$half + 0.275}]
    set gate_low [expr {$half + 1.3}]
    set gate_high [expr {$half + 1.95}]
    set gate_via [expr {($gate_low + $gate_high) / 2.0}]
    # The VSS strap takes a quarter of each half finger, at least 1.6 um in all
    set source_half [expr {max(0.8, $half / 4.0)}]
    set drain_low [expr {$source_half + 0.5}]
    set drain_high [expr {$half - 0.1}]
    set drain_low3 [expr {$source_half + 0.45}]

    # Place both switches as one row of fingers in one guard ring
    # Finger order: dummy, (xntc xntc xref xref) x nf/2, dummy. The pair is
    # interdigitated ABAB in pairs of fingers, not common centroid: the
    # thermistor switch's centroid sits one pair of fingers west of the
    # reference switch's.
    place_device sky130_fd_pr__[size $cell xntc device] xpair 0.5 1.15 \
        w $width l $length nf $fingers guard 1 viagl 100 viagr 100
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

    # Run the straps over the whole ring, and the gate straps just past the outermost driven gates
    # The ring's contacts sit 0.265 um inside the instance's edge, as in every generated ring.
    set span [expr {($x2 - $x1) / 2.0}]
    set ring [expr {$span - 0.265}]
    set gate_span [expr {($fingers / 2.0 - 2) * $pitch + 0.45}]

    # Draw source, drain and gate straps
    rect m2 [expr {$cx - $span}] [expr {$cy + $drain_low}] [expr {$cx + $span}] [expr {$cy + $drain_high}]
    rect m2 [expr {$cx - $span}] [expr {$cy - $source_half}] [expr {$cx + $span}] [expr {$cy + $source_half}]
    rect m2 [expr {$cx - $span}] [expr {$cy - $drain_high}] [expr {$cx + $span}] [expr {$cy - $drain_low}]
    rect m2 [expr {$cx - $gate_span}] [expr {$cy + $gate_low}] [expr {$cx + $gate_span}] [expr {$cy + $gate_high}]
    rect m2 [expr {$cx - $gate_span}] [expr {$cy - $gate_high}] [expr {$cx + $gate_span}] [expr {$cy - $gate_low}]

    # Double every strap in metal 3 to keep its resistance out of the discharge
    foreach {low high} [list $drain_low3 $drain_high -$source_half $source_half -$drain_high -$drain_low3] {
        rect m3 [expr {$cx - $span}] [expr {$cy + $low}] [expr {$cx + $span}] [expr {$cy + $high}]
    }
    foreach {low high} [list [expr {$drain_low + 0.3}] [expr {$drain_high - 0.3}] \
            [expr {0.3 - $source_half}] [expr {$source_half - 0.3}] \
            [expr {0.3 - $drain_high}] [expr {-0.3 - $drain_low}]] {
        rect via2 [expr {$cx - $span + 0.3}] [expr {$cy + $low}] [expr {$cx + $span - 0.3}] [expr {$cy + $high}]
    }

    # Grow every gate contact's metal to the minimum metal1 area
    set pad_low [expr {$contact - 0.115}]
    set pad_high [expr {$contact + 0.195}]
    foreach x $gate {
        rect m1 [expr {$x - 0.145}] [expr {$cy + $pad_low}] [expr {$x + 0.145}] [expr {$cy + $pad_high}]
        rect m1 [expr {$x - 0.145}] [expr {$cy - $pad_high}] [expr {$x + 0.145}] [expr {$cy - $pad_low}]
    }

    # Tie every source to VSS through a column of via1 cuts over the whole strap
    set source_cut [expr {$source_half - 0.1}]
    for {set j 1} {$j < $fingers} {incr j 2} {
        set x [lindex $diff $j]
        via1_box [expr {$x - 0.13}] [expr {$cy - $source_cut}] [expr {$x + 0.13}] [expr {$cy + $source_cut}]
    }

    # Tie each unit's drain and gate pair to its own switch
    # The bar over a drain reaches the gate contacts on both sides of it.
    set bar [expr {$pitch / 2.0 + 0.145}]
    for {set unit 0} {$unit < ($fingers - 2) / 2} {incr unit} {
        set j [expr {2 * $unit + 2}]
        set x [lindex $diff $j]
        set side [expr {$unit % 2 == 0 ? 1 : -1}]
        set drain_a [expr {$cy + $side * ($drain_low + 0.1)}]
        set drain_b [expr {$cy + $side * ($drain_high - 0.1)}]
        via1_box [expr {$x - 0.13}] [expr {min($drain_a, $drain_b)}] [expr {$x + 0.13}] [expr {max($drain_a, $drain_b)}]
        set inner [expr {$cy + $side * $pad_low}]
        set outer [expr {$cy + $side * ($gate_via + 0.16)}]
        rect m1 [expr {$x - $bar}] [expr {min($inner, $outer)}] [expr {$x + $bar}] [expr {max($inner, $outer)}]
        via1_pad $x [expr {$cy + $side * $gate_via}]
    }

    # Tie each dummy's gate and outer diffusion to VSS
    set contact_top [expr {$contact + 0.115}]
    foreach {j k direction} [list 0 0 1 $fingers [expr {$fingers - 1}] -1] {
        set xd [lindex $diff $j]
        set xg [lindex $gate $k]
        rect m1 [expr {$xd - 0.115}] [expr {$cy + $drain_high}] [expr {$xd + 0.115}] [expr {$cy + $contact_top}]
        rect m1 [expr {min($xd - $direction * 0.115, $xg + $direction * 0.145)}] [expr {$cy + $pad_low}] \
            [expr {max($xd - $direction * 0.115, $xg + $direction * 0.145)}] [expr {$cy + $contact_top}]
        via1_pad $xd $cy
    }

    # Tie the guard ring to VSS
    via1_pad [expr {$cx - $ring}] $cy
    via1_pad [expr {$cx + $ring}] $cy

    # Label ports on their straps
    set right [expr {$cx + $span}]
    set left [expr {$cx - $span}]
    port_label NTC 1 m3 [expr {$right - 0.6}] [expr {$cy + $drain_low3}] $right [expr {$cy + $drain_high}]
    port_label REF 2 m3 [expr {$right - 0.6}] [expr {$cy - $drain_high}] $right [expr {$cy - $drain_low3}]
    set gate_right [expr {$cx + $gate_span}]
    port_label PD_NTC 3 m2 [expr {$gate_right - 0.6}] [expr {$cy + $gate_low}] $gate_right [expr {$cy + $gate_high}]
    port_label PD_REF 4 m2 [expr {$gate_right - 0.6}] [expr {$cy - $gate_high}] $gate_right [expr {$cy - $gate_low}]
    port_label VSS 5 m2 $left [expr {$cy - $source_half}] [expr {$left + 0.6}] [expr {$cy + $source_half}]
    set gate_left [expr {$cx - $gate_span}]
    mark PD_NTC_far m2 $gate_left [expr {$cy + $gate_low}] [expr {$gate_left + 0.6}] [expr {$cy + $gate_high}]
    mark PD_REF_far m2 $gate_left [expr {$cy - $gate_high}] [expr {$gate_left + 0.6}] [expr {$cy - $gate_low}]
    mark VSS_far m3 [expr {$right - 0.6}] [expr {$cy - $source_half}] $right [expr {$cy + $source_half}]
    mark VSS_near m3 $left [expr {$cy - $source_half}] [expr {$left + 0.6}] [expr {$cy + $source_half}]
    puts "layout: pull-down pair of $fingers fingers at a pitch of $pitch um, straps [format %.2f [expr {2 * $span}]] um long"
}

# Precharge switch

proc draw_lobtdc_precharge {} {
    set cell lobtdc_precharge
    set width [finger_width $cell xswitch]
    set length [size $cell xswitch l]
    set fingers [size $cell xswitch fingers]
    set pitch [expr {$length + 0.29}]
    set gate_contact 0.32
    set ring_inset 0.265
    set overhang 1.5

    # Place the switch with a metal 1 tap on the right side of its ring
    place_device sky130_fd_pr__[size $cell xswitch device] xswitch $overhang $overhang \
        w $width l $length nf $fingers guard 1 viagr 100
    lassign [instance_box xswitch] left bottom right top
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set half [expr {$width / 2.0}]

    # Ring the n-well with a substrate tap on VSS
    # The ring's centre line runs 0.7 um outside the well, which keeps the
    # tap clear of the well, and the straps leave the cell over its local
    # interconnect.
    set gap 0.7
    set ring_bottom [expr {$bottom - $gap}]
    box [expr {$left - $gap}]um ${ring_bottom}um [expr {$right + $gap}]um [expr {$top + $gap}]um
    sky130::subconn_guard_draw
    rect mcon [expr {$cx - 1.5}] [expr {$ring_bottom - 0.085}] [expr {$cx + 1.5}] [expr {$ring_bottom + 0.085}]
    via1_box [expr {$cx - 1.5}] [expr {$ring_bottom - 0.13}] [expr {$cx + 1.5}] [expr {$ring_bottom + 0.13}]
    port_label VSS 4 m2 [expr {$cx - 1.55}] [expr {$ring_bottom - 0.13}] [expr {$cx + 1.55}] [expr {$ring_bottom + 0.13}]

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

# Channel centre of a placed trigger device in um, which sits below the ring
# centre because only the top gate contact is drawn
proc channel_centre {name device} {
    lassign [instance_box $name] left bottom right top
    set contact [expr {[string index $device 0] eq "n" ? 0.275 : 0.32}]
    expr {($bottom + $top - $contact - 0.035) / 2.0}
}

proc draw_lobtdc_schmitt {} {
    set ring_inset 0.265
    set track 0.4
    set track_pitch 0.8
    set wide_pitch 1.2
    set margin 1.5

    # Place the filter capacitors in a row with abutting guard rings
    # Each is split into fingers so that its channel stays short and its RC small.
    set cell lobtdc_schmitt
    set x 0
    set caps {}
    foreach name {xcfilt1 xcfilt2 xcfilt3} {
        place_device sky130_fd_pr__[size $cell $name device] $name $x 0 \
            w [finger_width $cell $name] l [size $cell $name l] nf [size $cell $name fingers] \
            guard 1 viagl 100 viagr 100
        lappend caps $name
        set x [lindex [instance_box $name] 2]
    }
    set cap_top [lindex [instance_box xcfilt1] 3]

    # Set the lower channel tracks: VF nearest the capacitors, then VSS, then X and Y
    set level(VF) [expr {$cap_top + 0.6 + $track / 2.0}]
    set level(VSS) [expr {$level(VF) + $track_pitch}]
    foreach net {X Y} {
        set level($net) [expr {$level(VSS) + $wide_pitch}]
    }
    foreach net {VF VSS X Y IN} {
        set reach($net) {}
    }

    # Tie capacitor channels and rings to VSS, and gates to VF through metal 2
    # One metal 1 plate joins every diffusion stripe to the ring; it crosses
    # the gates without a contact, and stays 0.31 um from the gate contacts
    # because wide metal 1 needs 0.28 um.
    set previous_ring {}
    foreach name $caps {
        set cap_length [size $cell $name l]
        set cap_fingers [size $cell $name fingers]
        set half_width [expr {[finger_width $cell $name] / 2.0}]
        set cap_pitch [expr {$cap_length + 0.29}]
        lassign [instance_box $name] left bottom right top
        set cx [expr {($left + $right) / 2.0}]
        set cy [expr {($bottom + $top) / 2.0}]
        set ring [expr {($right - $left) / 2.0 - $ring_inset}]
        set plate [expr {$half_width - 0.15}]
        rect m1 [expr {$cx - $ring}] [expr {$cy - $plate}] [expr {$cx + $ring}] [expr {$cy + $plate}]
        if {$previous_ring ne ""} {
            rect m1 $previous_ring [expr {$cy - $plate}] [expr {$cx - $ring}] [expr {$cy + $plate}]
        }
        set previous_ring [expr {$cx + $ring}]

        # Join the top gate contacts and lift them to the VF track
        set pad [expr {$cy + $half_width + 0.275}]
        set reach_gate [expr {($cap_fingers - 1) * $cap_pitch / 2.0 + $cap_length / 2.0}]
        rect m1 [expr {$cx - $reach_gate}] [expr {$pad - 0.115}] [expr {$cx + $reach_gate}] [expr {$pad + 0.115}]
        via1_box [expr {$cx - 1}] [expr {$pad - 0.115}] [expr {$cx + 1}] [expr {$pad + 0.145}]
        rect m2 [expr {$cx - 1.05}] [expr {$pad - 0.115}] [expr {$cx + 1.05}] $level(VF)
        lappend reach(VF) [expr {$cx - 1.05}] [expr {$cx + 1.05}]
    }
    lassign [instance_box xcfilt1] left bottom right top
    set tie [expr {$left + $ring_inset}]
    schmitt_drop $tie [expr {($bottom + $top) / 2.0}] $level(VSS)
    lappend reach(VSS) $tie

    # Trigger row, left to right: name, gate net, stripe nets
    # The two feedback devices sit between the two output drains, and one
    # short metal 2 bar across the row's middle joins all four, because every
    # femtofarad on OUT slows the trip at ss and 1.4 V. X and Y share one
    # track level, NMOS to the left of PMOS. xn1 is split into fingers to stay
    # no taller than xn2.
    set row {}
    foreach {name gate nets} {
        xn1 IN {VSS Y}
        xn2 IN {Y OUT}
        xn3 OUT {Y VF}
        xp3 OUT {VSS X}
        xp2 IN {X OUT}
        xp1 IN {X VF}
    } {
        lappend row $name [size $cell $name device] [finger_width $cell $name] \
            [size $cell $name l] [size $cell $name fingers] $gate $nets
    }
    set row_bottom [expr {$level(X) + $track / 2.0 + 0.5}]
    set x $margin
    set in_well 0
    foreach {name device width length fingers gate nets} $row {
        if {[string index $device 0] eq "p" && !$in_well} {
            set x [expr {$x + 0.6}]
            set in_well 1
        }
        place_device sky130_fd_pr__$device $name $x $row_bottom \
            w $width l $length nf $fingers guard 1 viagl 100 botc 0
        set x [expr {[lindex [instance_box $name] 2] + 0.6}]
    }

    # Set the OUT bar just clear of the feedback devices' guard rings, and lift
    # each OUT drain until its stripe reaches the bar with 0.25 um to spare
    set bar_y [expr {[tcl::mathfunc::max {*}[lmap {name device width length fingers gate nets} $row {
        expr {$gate eq "OUT" ? [lindex [instance_box $name] 3] : [continue]}
    }]] + 0.35}]
    foreach {name device width length fingers gate nets} $row {
        if {"OUT" ni $nets} {
            continue
        }
        set lift [expr {$bar_y - ([channel_centre $name $device] + $width / 2.0 - 0.25)}]
        if {$lift > 0} {
            select cell $name
            move n [expr {round($lift * 200)}]i
            select clear
        }
    }

    set row_top $row_bottom
    set gates {}
    set out_drains {}
    set out_gates {}
    foreach {name device width length fingers gate nets} $row {
        set kind [string index $device 0]
        lassign [instance_box $name] left bottom right top
        set row_top [expr {max($row_top, $top)}]
        set contact [expr {$kind eq "n" ? 0.275 : 0.32}]
        set cx [expr {($left + $right) / 2.0}]
        set pitch [expr {$length + 0.29}]
        set half [expr {$width / 2.0}]
        set cy [channel_centre $name $device]

        # Drop each stripe to its net's track, and note the OUT drains for the bar
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set sx [expr {$cx + ($stripe - $fingers / 2.0) * $pitch}]
            set net [lindex $nets [expr {$stripe % 2}]]
            if {$net eq "OUT"} {
                lappend out_drains [list $sx [expr {$cy - $half}] [expr {$cy + $half}]]
                continue
            }
            schmitt_drop $sx $cy $level($net)
            lappend reach($net) $sx
        }

        # Drop the guard ring to its rail
        set rail [expr {$kind eq "n" ? "VSS" : "VF"}]
        set tie [expr {$left + $ring_inset}]
        schmitt_drop $tie $cy $level($rail)
        lappend reach($rail) $tie

        # Note the gate contacts for the upper channel, or for the bar
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {$cx + ($finger - ($fingers - 1) / 2.0) * $pitch}]
            set gy [expr {$cy + $half + $contact}]
            if {$gate eq "OUT"} {
                lappend out_gates [list $gx $gy]
            } else {
                lappend gates [list $gx $gy $gate]
            }
        }
    }

    # Merge the PMOS wells into one by filling the gap between each pair of
    # neighbours only as high as both reach, so that no well lies under the
    # OUT bar above the short feedback device
    set previous {}
    foreach {name device width length fingers gate nets} $row {
        if {[string index $device 0] ne "p"} {
            continue
        }
        set box [instance_box $name]
        if {$previous ne ""} {
            lassign $previous - low_a right_a high_a
            lassign $box left_b low_b - high_b
            rect nwell $right_a [expr {max($low_a, $low_b)}] $left_b [expr {min($high_a, $high_b)}]
        }
        set previous $box
    }

    # Place the filter resistor beside the PMOS with its ends on VF below and VDD above
    set resistor_length [size $cell xrfilt l]
    place_device sky130_fd_pr__[size $cell xrfilt device] xrfilt [expr {$x + 0.6}] $row_bottom \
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

    # Set the upper channel track
    set level(IN) [expr {$row_top + 0.5 + $track / 2.0}]
    foreach entry $gates {
        lassign $entry gx gy net
        schmitt_drop $gx $gy $level($net)
        lappend reach($net) $gx
    }

    # Join the OUT drains and the feedback gates with the bar
    set bar_x {}
    foreach entry $out_drains {
        lassign $entry sx low high
        if {$bar_y + 0.2 > $high || $bar_y - 0.2 < $low} {
            error "schmitt: the OUT bar at $bar_y um misses the drain stripe at $sx um"
        }
        via1_box [expr {$sx - 0.13}] [expr {$bar_y - 0.15}] [expr {$sx + 0.13}] [expr {$bar_y + 0.15}]
        lappend bar_x $sx
    }
    foreach entry $out_gates {
        lassign $entry gx gy
        schmitt_drop $gx $gy $bar_y
        lappend bar_x $gx
    }

    # Paint the tracks over their reach
    foreach net {X Y VF} {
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
    set xs [lsort -real $bar_x]
    port_label OUT 2 m2 [expr {[lindex $xs 0] - 0.13}] [expr {$bar_y - 0.15}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$bar_y + 0.15}]

    # Bring VDD up from the resistor past the upper channel
    set supply_top [expr {$level(IN) + 1.2}]
    schmitt_stub $rx [expr {$ry + $end}] $supply_top 0.23
    port_label VDD 3 m1 [expr {$rx - 0.3}] [expr {$supply_top - 0.6}] [expr {$rx + 0.3}] $supply_top

    # Note the row's extent, under which the assembly cuts the VSS bus
    mark row m1 0 $level(VF) $right $supply_top
}


# Assembled front end

# Place a drawn cell with its lower left corner at x y (um); flip is none, h or v
proc place_cell {cell name x y flip} {
    box 0um 0um 0um 0um
    if {$flip eq "none"} {
        getcell $cell child ll parent 0 0
    } else {
        getcell $cell $flip child ll parent 0 0
    }
    identify $name
    select cell $name
    set lower [box values]
    move e [expr {round($x * 200) - [lindex $lower 0]}]i
    move n [expr {round($y * 200) - [lindex $lower 1]}]i
    select clear
    dict set ::placed $name [list $cell $x $y $flip]
}

# Rectangle of a placed cell's port or mark in the parent: layer x1 y1 x2 y2
proc pin {name port} {
    lassign [dict get $::placed $name] cell x y flip
    lassign [dict get $::cell_box $cell] bx1 by1 bx2 by2
    lassign [dict get $::pins $cell $port] layer x1 y1 x2 y2
    switch $flip {
        none {
            set xs [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]]
            set ys [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]]
        }
        h {
            set xs [list [expr {$x + $bx2 - $x2}] [expr {$x + $bx2 - $x1}]]
            set ys [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]]
        }
        v {
            set xs [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]]
            set ys [list [expr {$y + $by2 - $y2}] [expr {$y + $by2 - $y1}]]
        }
    }
    lassign [lsort -real $xs] x1 x2
    lassign [lsort -real $ys] y1 y2
    return [list $layer $x1 $y1 $x2 $y2]
}

# Size of a drawn cell in um: width height
proc cell_size {cell} {
    lassign [dict get $::cell_box $cell] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc draw_lobtdc_frontend {} {
    set bus 10.0
    set riser 6.0
    set spacing 3.0
    set rise 1.0
    set sense_bus 8.0
    set widening 10.0
    set line 0.6
    lassign [cell_size lobtdc_precharge] precharge_width precharge_height
    lassign [cell_size lobtdc_schmitt] trigger_width trigger_height
    lassign [cell_size lobtdc_pulldown] pulldown_width pulldown_height

    # Place the trigger upside down on the south edge, so that IN, OUT and VDD
    # face south and TRIG leaves the row by the shortest way; the VSS bus is
    # cut under the row
    set precharge_x [expr {$riser + $spacing}]
    set trigger_x [expr {$precharge_x + $precharge_width + $spacing}]
    set trigger_y $rise
    place_cell lobtdc_schmitt xtrigger $trigger_x $trigger_y v
    lassign [pin xtrigger IN] - - in_low - in_high
    lassign [pin xtrigger row] - - - row_east

    # Place the precharge switch mirrored on the VSS bus
    lassign [dict get $::pins lobtdc_precharge SENSE] - - sense_low - sense_high
    set precharge_bottom [lindex [dict get $::cell_box lobtdc_precharge] 1]
    set precharge_y [expr {$bus + $rise}]
    place_cell lobtdc_precharge xprecharge $precharge_x $precharge_y h
    set precharge_east [expr {$precharge_x + $precharge_width}]
    set bridge_y [expr {$precharge_y - $precharge_bottom + ($sense_low + $sense_high) / 2.0}]

    # Join SENSE to IN on metal 2 before any upper metal
    # The trigger's gate then always meets the switch's drain diffusion first,
    # which keeps the array's metal off the gate's antenna ratio.
    set riser_west [expr {$precharge_east + 0.6}]
    set riser_east [expr {$trigger_x - 0.6}]
    rect m2 [expr {$precharge_east - 0.5}] [expr {$bridge_y - 0.6}] $riser_east [expr {$bridge_y + 0.6}]
    rect m2 $riser_west $in_low $riser_east [expr {$bridge_y + 0.6}]
    rect m2 $riser_west $in_low [expr {$trigger_x + 0.6}] $in_high
    via_rect via2 [expr {$riser_west + 0.15}] [expr {$bridge_y - 0.45}] [expr {$riser_east - 0.15}] [expr {$bridge_y + 0.45}]

    # Set the SENSE bus above the trigger, and the pull-down pair above it
    set sense_low [expr {$trigger_y + $trigger_height + 2.0}]
    set sense_high [expr {$sense_low + $sense_bus}]
    set pulldown_x [expr {$riser + $spacing + 2.0}]
    set pulldown_y [expr {$sense_high + $spacing}]
    place_cell lobtdc_pulldown xpulldown $pulldown_x $pulldown_y h

    # Set the east risers and lines: VSS, then PD_REF, then PD_NTC
    set vss_east [expr {max($trigger_x + $trigger_width, $pulldown_x + $pulldown_width) + $spacing}]
    set pd_ref_x [expr {$vss_east + $riser + $spacing}]
    set pd_ntc_x [expr {$pd_ref_x + 2.0}]
    set cap_x [expr {$pd_ntc_x + $line / 2.0 + $spacing + $widening}]
    set cap_y $bus
    place_cell lobtdc_cap xcap $cap_x $cap_y none
    lassign [cell_size lobtdc_cap] cap_width cap_height

    # Draw the VSS bus along the south edge, into the array's frame, except under the trigger's row
    set gap_west [expr {$trigger_x - 0.5}]
    set gap_east [expr {$row_east + 2.0}]
    rect m3 0 0 $gap_west $bus
    rect m3 $gap_east 0 [expr {$cap_x + $cap_width}] $bus
    lassign [pin xcap frame] - frame_west - - frame_top
    rect m3 $frame_west [expr {$bus - 1.0}] [expr {$cap_x + $cap_width}] $frame_top

    # Rise SENSE from the bridge to the SENSE bus on metal 3
    rect m3 $riser_west [expr {$bridge_y - 0.6}] $riser_east $sense_high
    via_rect via3 [expr {$riser_west + 0.15}] [expr {$sense_low + 0.3}] [expr {$riser_east - 0.15}] [expr {$sense_high - 0.3}]

    # Draw the SENSE bus on metal 5, doubled in metal 4 west of the pull-down lines
    set m4_end [expr {$pd_ref_x - $line / 2.0 - 1.5}]
    rect m4 0 $sense_low $m4_end $sense_high
    rect m5 0 $sense_low [expr {$cap_x + 5.0}] $sense_high
    via_rect via4 0.4 [expr {$sense_low + 0.4}] [expr {$m4_end - 0.4}] [expr {$sense_high - 0.4}]

    # Widen the array's SENSE strap in metal 4 and double it in metal 5
    lassign [pin xcap strap] - strap_west - strap_east strap_top
    rect m4 [expr {$strap_west - $widening}] $cap_y $strap_east $strap_top
    rect m5 [expr {$strap_west - $widening}] $cap_y $strap_east $strap_top
    via_rect via4 [expr {$strap_west - $widening + 0.4}] [expr {$cap_y + 0.4}] \
        [expr {$strap_east - 0.4}] [expr {$strap_top - 0.4}]

    # Supply the trigger and the switch from VDDA
    # A metal 4 line climbs from the switch past its PRE_B line, crosses the
    # trigger's filter capacitors and drops onto the trigger's VDD at the
    # resistor, so that no supply crosses the TRIG line below the trigger.
    lassign [pin xprecharge VDD] - supply_x1 supply_y1 supply_x2 supply_y2
    set column_west [expr {$supply_x1 + 0.1}]
    set column_east [expr {$column_west + 1.4}]
    rect m3 $column_west $supply_y1 $column_east $supply_y2
    via_rect via2 [expr {$column_west + 0.15}] [expr {$supply_y1 + 0.15}] [expr {$column_east - 0.15}] [expr {$supply_y2 - 0.15}]
    via_rect via3 [expr {$column_west + 0.15}] [expr {$supply_y1 + 0.15}] [expr {$column_east - 0.15}] [expr {$supply_y2 - 0.15}]
    rect m4 0 $supply_y1 $column_east $supply_y2
    lassign [pin xtrigger VDD] - vdd_x1 vdd_y1 vdd_x2 vdd_y2
    set vdd_x [expr {($vdd_x1 + $vdd_x2) / 2.0}]
    set feed_low [expr {$precharge_y + $precharge_height + 1.0}]
    set feed_high [expr {$feed_low + 1.0}]
    rect m4 $column_west $supply_y1 $column_east $feed_high
    rect m4 $column_west $feed_low [expr {$vdd_x + 0.5}] $feed_high
    rect m4 [expr {$vdd_x - 0.5}] [expr {($vdd_y1 + $vdd_y2) / 2.0}] [expr {$vdd_x + 0.5}] $feed_high
    via_stack 1 4 $vdd_x [expr {($vdd_y1 + $vdd_y2) / 2.0}]

    # Drop the precharge switch's substrate ring to the VSS bus
    lassign [pin xprecharge VSS] - tap_x1 tap_y1 tap_x2 tap_y2
    rect m2 $tap_x1 [expr {$bus - 1.0}] $tap_x2 $tap_y2
    via_rect via2 [expr {$tap_x1 + 0.15}] [expr {$bus - 0.8}] [expr {$tap_x2 - 0.15}] [expr {$bus - 0.35}]

    # Pin the pull-down's VSS strap at both ends
    # The west end rises along the west edge and the east end beside the
    # trigger, and the trigger's VSS track joins the east riser.
    # Past the pull-down's ends the VSS straps widen to the pair's full height,
    # 1 um from the drain straps because wide metal 3 needs 0.4 um.
    lassign [pin xpulldown VSS_near] - - near_low - near_high
    set wide_low [expr {$pulldown_y + 1.0}]
    set wide_high [expr {$pulldown_y + $pulldown_height - 1.0}]
    rect m3 0 0 $riser $wide_high
    rect m3 0 $near_low [expr {$pulldown_x + 0.6}] $near_high
    rect m3 0 $wide_low [expr {$pulldown_x - 1.0}] $wide_high
    lassign [pin xpulldown VSS_far] - far_x1 far_low far_x2 far_high
    set pulldown_east [expr {$pulldown_x + $pulldown_width}]
    rect m3 $far_x1 $far_low [expr {$vss_east + $riser}] $far_high
    rect m3 [expr {$pulldown_east + 1.0}] $wide_low [expr {$vss_east + $riser}] $wide_high
    rect m3 $vss_east 0 [expr {$vss_east + $riser}] $wide_high
    lassign [pin xtrigger VSS] - track_x1 track_low track_x2 track_high
    rect m2 [expr {$track_x2 - 0.5}] $track_low [expr {$vss_east + $riser - 0.5}] $track_high
    rect m2 [expr {$vss_east + 0.5}] [expr {$track_low - 0.4}] [expr {$vss_east + $riser - 0.5}] [expr {$track_high + 0.4}]
    via_rect via2 [expr {$vss_east + 0.65}] [expr {$track_low - 0.25}] [expr {$vss_east + $riser - 0.65}] [expr {$track_high + 0.25}]

    # Bring NTC and REF out to the west edge on metal 4
    # Each strap end takes an 8 um via array, about 60 cuts, to keep the
    # branch's series resistance low.
    set landing 8.0
    foreach {port direction} {NTC 1 REF -1} {
        lassign [pin xpulldown $port] - x1 y1 x2 y2
        via_rect via3 [expr {$pulldown_x + 0.3}] [expr {$y1 + 0.2}] [expr {$pulldown_x + $landing + 0.3}] [expr {$y2 - 0.2}]
        if {$direction > 0} {
            set outer [expr {$y1 + 5.0}]
            rect m4 0 $y1 [expr {$pulldown_x + $landing + 0.4}] $outer
            set edge_pin($port) [list $y1 $outer]
        } else {
            set outer [expr {$y2 - 5.0}]
            rect m4 0 $outer [expr {$pulldown_x + $landing + 0.4}] $y2
            set edge_pin($port) [list $outer $y2]
        }
    }

    # Take the switch gates and the trigger output to the south edge on metal 4
    foreach {port x} [list PD_REF $pd_ref_x PD_NTC $pd_ntc_x] {
        lassign [pin xpulldown ${port}_far] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        set via_x [expr {$x2 - 0.3}]
        via_stack 2 4 $via_x $y
        rect m4 [expr {$via_x - 0.3}] [expr {$y - 0.3}] [expr {$x + $line / 2.0}] [expr {$y + 0.3}]
        rect m4 [expr {$x - $line / 2.0}] 0 [expr {$x + $line / 2.0}] [expr {$y + 0.3}]
        set south($port) $x
    }
    lassign [pin xprecharge PRE_B] - x1 y1 x2 y2
    set x [expr {$x2 - 0.75}]
    set y [expr {($y1 + $y2) / 2.0}]
    via_stack 1 4 $x $y
    rect m4 [expr {$x - $line / 2.0}] 0 [expr {$x + $line / 2.0}] $y
    set south(PRE_B) $x
    # TRIG is narrow and short, because every femtofarad on the trigger's
    # output slows its edge at ss_cold
    lassign [pin xtrigger OUT] - x1 y1 x2 y2
    set x [expr {$x1 + 0.4}]
    set y [expr {($y1 + $y2) / 2.0}]
    via_stack 2 4 $x $y
    set trig_line 0.3
    rect m4 [expr {$x - $trig_line / 2.0}] 0 [expr {$x + $trig_line / 2.0}] $y
    set south(TRIG) $x

    # Label ports: pads to the west, logic to the south
    lassign [pin xprecharge VDD] - - supply_y1 - supply_y2
    port_label VDDA 1 m4 0 $supply_y1 1.0 $supply_y2
    port_label VSS 2 m3 0 0 1.0 $bus
    port_label SENSE 3 m4 0 $sense_low 1.0 $sense_high
    port_label NTC 4 m4 0 [lindex $edge_pin(NTC) 0] 1.0 [lindex $edge_pin(NTC) 1]
    port_label REF 5 m4 0 [lindex $edge_pin(REF) 0] 1.0 [lindex $edge_pin(REF) 1]
    set index 6
    foreach {port width} [list PRE_B $line PD_NTC $line PD_REF $line TRIG $trig_line] {
        set x $south($port)
        port_label $port $index m4 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
        incr index
    }
    puts "layout: front end [format %.1f [expr {$cap_x + $cap_width}]] x [format %.1f [expr {$cap_y + $cap_height}]] um"
}

# Write the assembly's LEF abstract beside its GDS
proc write_abstract {cell} {
    load $cell
    file delete -force $cell.lef
    lef write $cell -hide
    if {![file exists $cell.lef] || [file size $cell.lef] == 0} {
        puts stderr "layout: writing $cell.lef failed"
        exit 1
    }
    puts "layout: wrote [file join [pwd] $cell.lef]"
}

# Draw each cell
# The assembly places leaf cells drawn in the same run, so the leaves that it
# needs are drawn first and kept in memory. Magic writes the high-resistance
# poly implant (rpm) of a resistor cell only in the first GDS written in a
# run, so the trigger and the assembly are never written in the same run.
set leaves {lobtdc_cap lobtdc_pulldown lobtdc_precharge lobtdc_schmitt}
set cells [concat $leaves lobtdc_frontend]
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set cells $env(LAYOUT_CELLS)
}
if {"lobtdc_schmitt" in $cells && "lobtdc_frontend" in $cells} {
    puts stderr "layout: draw lobtdc_schmitt and lobtdc_frontend in separate runs, because Magic drops the resistor implant from the second GDS"
    exit 1
}
set needed {}
if {"lobtdc_frontend" in $cells} {
    set needed [lmap leaf $leaves {expr {$leaf in $cells ? [continue] : $leaf}}]
}
foreach cell [concat $needed $cells] {
    if {[info commands draw_$cell] eq ""} {
        puts stderr "layout: no procedure draws $cell"
        exit 1
    }
    puts "layout: drawing $cell"
    start_cell $cell
    draw_$cell
    if {$cell in $needed} {
        select top cell
        dict set ::cell_box $cell [lmap value [box values] {expr {$value / 200.0}}]
        save $cell
        continue
    }
    write_cell $cell
    if {$cell eq "lobtdc_frontend"} {
        write_abstract $cell
    }
}
quit -noprompt
