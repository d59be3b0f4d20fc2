# lobtdc trigger buffer at the TRIG pin

# Fix the TRIG buffer on the first site of the row beside its pin after
# global placement. It is placed FIRM, because the detailed placer otherwise
# gives that site to another cell with a pin on the left edge and moves the
# buffer a row or more away, which lengthens the TRIG wire.
set block [ord::get_db_block]
set buffer [$block findInst sync.trigger_buffer]
set port [$block findBTerm TRIG]
if {$buffer eq "NULL" || $port eq "NULL"} {
    error "the design has no sync.trigger_buffer or no TRIG port"
}
set pins [$port getBPins]
if {[llength $pins] != 1} {
    error "TRIG has [llength $pins] pins, expected one"
}
set box [[lindex $pins 0] getBBox]
set y [expr {([$box yMin] + [$box yMax]) / 2}]

# Find the row that holds the pin's centre
set found ""
foreach row [$block getRows] {
    set rowBox [$row getBBox]
    if {$y >= [$rowBox yMin] && $y < [$rowBox yMax]} {
        set found $row
        break
    }
}
if {$found eq ""} {
    error "no row lies beside the TRIG pin at y = $y"
}

# Place the buffer on the row's first site, in the row's orientation
lassign [$found getOrigin] rowX rowY
$buffer setOrient [$found getOrient]
$buffer setLocation $rowX $rowY
$buffer setPlacementStatus FIRM
puts "sync.trigger_buffer fixed at ($rowX, $rowY) in [$found getName] beside TRIG"

# Connect the buffer's supply pins, which the floorplan's global connection
# skipped because the buffer is dont_touch
set cell [get_cells sync.trigger_buffer]
unset_dont_touch $cell
global_connect
set_dont_touch $cell
foreach pin {VPWR VGND VPB VNB} {
    set term [$buffer findITerm $pin]
    if {$term eq "NULL" || [$term getNet] eq "NULL"} {
        error "sync.trigger_buffer/$pin is not connected"
    }
}
puts "sync.trigger_buffer supply pins connected to [[[$buffer findITerm VPWR] getNet] getName] and [[[$buffer findITerm VGND] getNet] getName]"
