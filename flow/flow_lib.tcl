# Flow report parsers

# Read a whole file, failing on a missing one
proc read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Count routing violations after detailed routing
# The router's log gives the count of its last iteration, and its DRC report
# lists each violation; the two must agree.
proc route_violations {log_text drc_text} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $log_text]
    if {![llength $counts]} {
        error "detailed routing log has no violation count"
    }
    set count [lindex $counts end]
    set listed [regexp -all {(?n)^\s*violation type:} $drc_text]
    foreach line [split $drc_text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(violation type:|srcs:|bbox = )} $line]} continue
        error "unexpected line in the DRC report: $line"
    }
    if {$listed != $count} {
        error "DRC report lists $listed violations, the routing log counts $count"
    }
    return $count
}

# Count antenna violations of the check after detailed routing
proc antenna_violations {log_text} {
    set position [string first "detailed_route " $log_text]
    if {$position < 0} {
        error "routing log shows no detailed routing"
    }
    set tail [string range $log_text $position end]
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations} $tail]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations} $tail]
    if {![llength $nets] || ![llength $pins]} {
        error "routing log has no antenna check after detailed routing"
    }
    return [lindex $nets end]
}

# Worst setup and hold slack over the corners
# Each section starts with "== CORNER setup" or "== CORNER hold" and holds
# OpenSTA's slack_only table, one line a path group.
proc worst_slacks {text corners} {
    set found [dict create]
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^== (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $found $section]} {
                error "slack report repeats $corner $check"
            }
            dict set found $section {}
            continue
        }
        if {[string match "== *" $line]} {
            set section ""
            continue
        }
        if {$section eq ""} continue
        if {$line eq "" || [regexp {^(Group\s+Slack|-+)$} $line]} continue
        if {[regexp {^No paths found} $line]} {
            error "slack report finds no paths for $section"
        }
        if {[regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            dict lappend found $section $slack
            continue
        }
        error "unexpected line in the slack report: $line"
    }
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            set key [list $corner $check]
            if {![dict exists $found $key] || ![llength [dict get $found $key]]} {
                error "slack report has no $check slack for corner $corner"
            }
            set slack [tcl::mathfunc::min {*}[dict get $found $key]]
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# Lines between "== NAME" and the next "== " line
proc report_section {text name} {
    set lines {}
    set inside 0
    set seen 0
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {[string trim $line] eq "== $name"}]
            if {$inside} {
                if {$seen} {
                    error "report repeats its $name section"
                }
                set seen 1
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$seen} {
        error "report has no $name section"
    }
    return [join $lines \n]
}

# Total power in watts from report_power
proc total_power {text} {
    set totals [regexp -all -inline -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $text]
    if {[llength $totals] != 5} {
        error "power report has no single total line"
    }
    set power [lindex $totals 4]
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $power] || $power <= 0} {
        error "power report's total is not a positive number: $power"
    }
    return $power
}

# Share of pins whose activity came from the VCD, in percent
proc annotated_share {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+(\d+)$} [string trim $line] -> origin count]} {
            if {[dict exists $counts $origin]} {
                error "activity report repeats $origin"
            }
            dict set counts $origin $count
        }
    }
    if {![dict exists $counts vcd] || ![dict exists $counts unannotated]} {
        error "activity report lacks its vcd or unannotated count"
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total == 0} {
        error "activity report counts no pins"
    }
    return [expr {100.0 * [dict get $counts vcd] / $total}]
}

# Collect "name = number" lines
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Energy of one conversion in nJ from watts and the simulation's times in ns
proc conversion_energy {power run_text} {
    set times [figures $run_text]
    foreach name {en_rise_ns valid_rise_ns} {
        if {![dict exists $times $name]} {
            error "gate-level run printed no $name"
        }
    }
    set span [expr {[dict get $times valid_rise_ns] - [dict get $times en_rise_ns]}]
    if {$span <= 0} {
        error "VALID did not rise after EN"
    }
    return [expr {$power * $span}]
}
