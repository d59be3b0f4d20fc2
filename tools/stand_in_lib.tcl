# Readers for the sign-off stand-ins

proc fail {message} {
    puts stderr "stand-in: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Split a configuration into its blocks of one kind, each a dict of its keys
proc config_blocks {text kind} {
    set blocks {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        set keys [dict create]
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*"([^"]*)"} $block] {
            dict set keys $key $value
        }
        lappend blocks $keys
    }
    return $blocks
}

# Spec rows of a configuration and its include, by name
proc config_rows {config} {
    set text [read_text $config]
    set rows [dict create]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> include]} {
        set rows [config_rows $include]
    }
    foreach keys [config_blocks $text spec] {
        if {![dict exists $keys name]} {
            fail "$config has a spec row without a name"
        }
        foreach key {about figure} {
            if {![dict exists $keys $key]} {
                fail "$config: row [dict get $keys name] has no $key"
            }
        }
        dict set rows [dict get $keys name] $keys
    }
    return $rows
}

# Read the status column of signoff's table by row text
proc table_status {path} {
    set statuses [dict create]
    set rows 0
    foreach line [split [read_text $path] \n] {
        if {![string match |* $line] || [string match {|---*} $line] || [string match {| Row |*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path: a table line has [llength $cells] columns, not 8: $line"
        }
        dict set statuses [lindex $cells 0] [lindex $cells 7]
        incr rows
    }
    if {!$rows} {
        fail "$path holds no row"
    }
    return $statuses
}

# Status of one named row in a table
proc row_status {rows statuses name table} {
    if {![dict exists $rows $name]} {
        fail "the configuration has no row $name"
    }
    set about [dict get $rows $name about]
    if {![dict exists $statuses $about]} {
        fail "$table has no line for row $name ($about)"
    }
    dict get $statuses $about
}
