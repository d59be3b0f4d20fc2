# Datasheet plot helpers

# Read a CSV file with a header into a list of dicts
proc read_csv {path} {
    if {![file readable $path]} { error "plots: cannot read $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [split [lindex $lines 0] ,]
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "plots: $path:$number: expected [llength $header] fields"
        }
        set record [dict create]
        foreach name $header value $fields { dict set record $name $value }
        lappend records $record
    }
    if {![llength $records]} { error "plots: $path holds no records" }
    return $records
}

# Pick the columns of a CSV, checking that each value is a number
proc columns {records path names} {
    set rows {}
    foreach record $records {
        set row {}
        foreach name $names {
            if {![dict exists $record $name]} { error "plots: $path has no column $name" }
            set value [dict get $record $name]
            if {![string is double -strict $value]} { error "plots: $path: $name is not a number: $value" }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

# Write rows as a whitespace data file for gnuplot
proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

# Ratio error of every corner and supply against thermistor temperature
proc ratio_data {run work corners} {
    set path [file join $run spec values.csv]
    set points [dict create]
    foreach record [read_csv $path] {
        if {[dict get $record row] ne "ratio"} continue
        set where [dict get $record where]
        if {![regexp {^(\S+) tntc=(\S+) vdd=(\S+)$} $where -> corner tntc vdd]} {
            error "plots: $path: cannot read the ratio point '$where'"
        }
        dict lappend points "$corner $vdd" [list $tntc [dict get $record value]]
    }
    set files {}
    foreach corner $corners {
        foreach vdd {1.4 1.8 1.95} {
            if {![dict exists $points "$corner $vdd"]} {
                error "plots: $path has no ratio points at $corner, $vdd V"
            }
            set data [file join $work ratio_${corner}_$vdd.dat]
            write_data $data [lsort -real -index 0 [dict get $points "$corner $vdd"]]
            lappend files $data $corner $vdd
        }
    }
    return $files
}

# Transfer sweep of the model bench at each corner
proc transfer_data {run work corners} {
    set files {}
    foreach corner $corners {
        set path [file join $run spec model $corner transfer.csv]
        set data [file join $work transfer_$corner.dat]
        set rows [columns [read_csv $path] $path {temperature_c code error_c}]
        write_data $data $rows
        set envelope [file join $work envelope_$corner.dat]
        write_data $envelope [error_envelope $rows]
        lappend files $data $envelope $corner
    }
    return $files
}

# Least and greatest error in each 1 C band of the sweep
proc error_envelope {rows} {
    set temperatures [lsort -real [lmap row $rows {lindex $row 0}]]
    set first [expr {int(floor([lindex $temperatures 0]))}]
    set last [expr {max($first, int(ceil([lindex $temperatures end])) - 1)}]
    set bands [dict create]
    foreach row $rows {
        lassign $row temperature code error
        set band [expr {min($last, max($first, int(floor($temperature))))}]
        if {[dict exists $bands $band]} {
            lassign [dict get $bands $band] least greatest
            dict set bands $band [list [expr {min($least, $error)}] [expr {max($greatest, $error)}]]
        } else {
            dict set bands $band [list $error $error]
        }
    }
    set envelope {}
    foreach band [lsort -integer [dict keys $bands]] {
        lappend envelope [list [expr {$band + 0.5}] {*}[dict get $bands $band]]
    }
    return $envelope
}

# Run one gnuplot script
proc plot {work name script} {
    set path [file join $work $name.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    exec gnuplot $path 2>@1
}
