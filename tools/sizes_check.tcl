# Size table against the schematics

# Read the kit devices of a hand-written subcircuit file
# Returns a dict: instance -> {device NAME w W l L nf NF}. Continuation lines
# are joined and comments after ';' dropped; a device line without w and l,
# or a number that does not read, raises an error.
proc schematic_devices {path} {
    if {![file readable $path]} {
        error "no readable schematic at $path"
    }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [lindex [split $line ";"] 0]
        if {[string match "+*" $line]} {
            if {![llength $lines]} {
                error "continuation with no line before it in $path"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || ![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {$model eq ""} {
            continue
        }
        set name [lindex $words 0]
        set entry [dict create device [string range $model [string length sky130_fd_pr__] end] nf 1]
        foreach word $words {
            if {[regexp {^(w|l|nf)=(.*)$} $word -> key value]} {
                if {![string is double -strict $value]} {
                    error "$name in $path: $key=$value is not a number"
                }
                dict set entry $key [expr {double($value)}]
            }
        }
        if {![string match res_* [dict get $entry device]] && ![dict exists $entry w]} {
            error "$name in $path has no w"
        }
        if {![dict exists $entry l]} {
            error "$name in $path has no l"
        }
        dict set found $name $entry
    }
    return $found
}

# Compare the size table with one cell's schematic; returns a list of differences
proc size_differences {cell schematic devices resistors} {
    set differences {}
    set listed {}
    foreach {owner name device values} [concat $devices $resistors] {
        if {$owner ne $cell} {
            continue
        }
        lappend listed $name
        if {![dict exists $schematic $name]} {
            lappend differences "$cell $name is in the table but not in the schematic"
            continue
        }
        set drawn [dict get $schematic $name]
        if {[dict get $drawn device] ne $device} {
            lappend differences "$cell $name is $device in the table and [dict get $drawn device] in the schematic"
        }
        foreach key {w l nf} {
            if {![dict exists $values $key]} {
                continue
            }
            set table [dict get $values $key]
            set other [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : "none"}]
            if {$other eq "none" || abs($table - $other) > 1e-9 * max(1.0, abs($table))} {
                lappend differences "$cell $name $key is $table in the table and $other in the schematic"
            }
        }
    }
    foreach name [dict keys $schematic] {
        if {$name ni $listed} {
            lappend differences "$cell $name is in the schematic but not in the table"
        }
    }
    return $differences
}
