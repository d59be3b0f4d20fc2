# lobtdc antenna check

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/antenna.tcl
# ANTENNA_CELL names the cell (default lobtdc_frontend), read from build/layout
# or from ANTENNA_GDS.
# tools/antenna_report.tcl judges the log that this script prints.

set root [file normalize [file join [file dirname [info script]] ..]]
set cell lobtdc_frontend
if {[info exists env(ANTENNA_CELL)] && $env(ANTENNA_CELL) ne ""} {
    set cell $env(ANTENNA_CELL)
}
set gds [file join $root build layout $cell.gds]
if {[info exists env(ANTENNA_GDS)] && $env(ANTENNA_GDS) ne ""} {
    set gds [file normalize $env(ANTENNA_GDS)]
}
set work [file join $root build antenna $cell]
if {![file exists $gds]} {
    puts "antenna: no layout at $gds"
    quit -noprompt
}
file delete -force $work
file mkdir $work
cd $work

# Read the layout and extract it with its hierarchy
drc off
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "antenna: $gds holds no cell $cell"
    quit -noprompt
}
load $cell
select top cell
puts "antenna: cell $cell"
extract do local
extract all

# Count the transistors whose gates the check weighs
set devices 0
foreach file [glob -nocomplain *.ext] {
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^device\s+\S+\s+sky130_fd_pr__[np]fet} $line]} {
            incr devices
        }
    }
    close $handle
}
puts "antenna: devices $devices"

# Check, and list every violation that Magic marks
antennacheck
set count [feedback count]
puts "antenna: violations $count"
for {set index 1} {$index <= $count} {incr index} {
    feedback find $index
    set where [lmap value [box values] {format %.2f [magic::i2u $value]}]
    puts "antenna: violation $index at $where"
}
puts "antenna: done"
quit -noprompt
