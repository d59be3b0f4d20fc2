#!/usr/bin/env tclsh
# Antenna report reader

set usage "usage: tclsh tools/antenna_report.tcl LOG"

# Read a log of layout/antenna.tcl; return a dict with the cell, devices and violations
# An error is raised for anything that is missing, repeated or unreadable.
proc read_antenna_log {path} {
    if {![file readable $path]} {
        error "no readable log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create]
    set listed 0
    set started 0
    set finished 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "Running antenna checks."} {
            set started 1
            continue
        }
        if {$line eq "antennacheck finished."} {
            set finished 1
            continue
        }
        if {[regexp {^Error parsing} $line]} {
            error "Magic stopped: $line"
        }
        if {![string match "antenna:*" $line]} {
            continue
        }
        if {[regexp {^antenna: cell (\S+)$} $line -> cell]} {
            set key cell
            set value $cell
        } elseif {[regexp {^antenna: devices ([0-9]+)$} $line -> count]} {
            set key devices
            set value [scan $count %d]
        } elseif {[regexp {^antenna: violations ([0-9]+)$} $line -> count]} {
            set key violations
            set value [scan $count %d]
        } elseif {[regexp {^antenna: violation ([0-9]+) at (\S+ \S+ \S+ \S+)$} $line -> index where]} {
            incr listed
            if {[scan $index %d] != $listed} {
                error "violation $index is out of order"
            }
            continue
        } elseif {$line eq "antenna: done"} {
            set key done
            set value 1
        } else {
            error "unreadable line: $line"
        }
        if {[dict exists $result $key]} {
            error "repeated line: $line"
        }
        dict set result $key $value
    }

    # Require every part of the report
    foreach key {cell devices violations done} {
        if {![dict exists $result $key]} {
            error "the log has no '$key' line"
        }
    }
    if {!$started || !$finished} {
        error "Magic's antenna check did not run to its end"
    }
    if {[dict get $result devices] == 0} {
        error "no transistor was extracted, so no gate was checked"
    }
    if {$listed != [dict get $result violations]} {
        error "[dict get $result violations] violations counted but $listed listed"
    }
    return $result
}

# Judge one log when run as a script
if {[info exists argv0] && [file tail $argv0] eq "antenna_report.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr $usage
        exit 2
    }
    if {[catch {read_antenna_log [lindex $argv 0]} report]} {
        puts "antenna: FAIL [lindex $argv 0]: $report"
        exit 1
    }
    set cell [dict get $report cell]
    set count [dict get $report violations]
    if {$count > 0} {
        puts "antenna: FAIL $cell has $count antenna violations (see [lindex $argv 0])"
        exit 1
    }
    puts "antenna: PASS $cell has no antenna violation, [dict get $report devices] transistors extracted"
}
