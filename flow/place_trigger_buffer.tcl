# lobtdc trigger buffer at the TRIG pin

# Move the TRIG buffer beside its pin after global placement; detailed
# placement then puts it on the nearest free site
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
set core [$block getCoreArea]
set y [expr {([$box yMin] + [$box yMax]) / 2}]
$buffer setLocation [$core xMin] $y
$buffer setPlacementStatus PLACED
puts "sync.trigger_buffer moved to ([$core xMin], $y) beside TRIG"
