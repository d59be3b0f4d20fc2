# Test helpers

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::failures 0

# Report one case
proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok $name"
    } else {
        puts "not ok $name $detail"
        incr ::failures
    }
}

# Report a case that must raise an error
proc check_error {name script {pattern *}} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            puts "ok $name"
            return
        }
        puts "not ok $name (wrong error: $message)"
    } else {
        puts "not ok $name (no error)"
    }
    incr ::failures
}

# Exit with the number of failed cases
proc finish {} {
    exit [expr {$::failures > 0}]
}
