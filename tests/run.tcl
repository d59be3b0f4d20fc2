# Test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Read the listed misses
set misses {}
set missFile [file join tests known_misses.txt]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set missed {}

# Run every test file; each prints "ok NAME" or "not ok NAME" per case
foreach file [lsort [glob -directory tests test_*.tcl]] {
    puts "== [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^ok (\S+)} $line -> name]} {
            incr passed
            incr cases
        } elseif {[regexp {^not ok (\S+)} $line -> name]} {
            incr cases
            if {$name in $misses} {
                lappend missed $name
            } else {
                incr failed
            }
        }
    }
    if {$status && $cases == 0} {
        puts "not ok [file tail $file] (crashed before any case)"
        incr failed
    } elseif {$status && ![regexp {not ok} $output]} {
        puts "not ok [file tail $file] (exited non-zero)"
        incr failed
    }
}

if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
