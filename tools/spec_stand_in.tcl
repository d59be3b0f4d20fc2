# Stand-in for rows that signoff's spec judge does not reach

# signoff reads each out_of_reach entry of a locked row as a file name, and
# stops its spec judge on the locked wake_startup row, whose entries are
# sentences. The rows after it are still measured and given a status in
# signoff's own table (spec/table.md), so this script reads that status for
# each named row and fails unless signoff calls it met.

source [file join [file dirname [info script]] stand_in_lib.tcl]

if {$argc < 3} {
    fail "usage: tclsh tools/spec_stand_in.tcl CONFIG TABLE ROW..."
}
lassign $argv config table
set rows [config_rows $config]
set statuses [table_status $table]
set missed 0
foreach name [lrange $argv 2 end] {
    set status [row_status $rows $statuses $name $table]
    puts "stand-in: $name: $status"
    if {![string match met* $status]} {
        incr missed
    }
}
if {$missed} {
    fail "$missed of [expr {$argc - 2}] rows are not met in $table"
}
puts "stand-in: every named row is met in $table"
