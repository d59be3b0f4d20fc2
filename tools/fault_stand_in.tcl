# Stand-in for a planted fault that signoff's fault check refuses to run

# signoff's fault check needs a clean spec check to compare with, and its
# spec judge on lobtdc.toml stops on the locked wake_startup row (see
# tools/spec_stand_in.tcl), so every fault there would error after its
# runs. The faults are therefore listed outside the configuration, and this
# script plants one in a copy of the project as signoff would, runs its row's
# bench at the fault's corner with signoff sim, and takes signoff's own status of
# that row: the fault is caught when the row is missed or has no figure.
# The clean run of the configuration judges the same row without the fault.

source [file join [file dirname [info script]] stand_in_lib.tcl]

if {$argc != 3} {
    fail "usage: tclsh tools/fault_stand_in.tcl CONFIG FAULTS FAULT"
}
lassign $argv config faults name
set root [pwd]
set rows [config_rows $config]

# Find the fault and the bench of its row
set fault {}
foreach keys [config_blocks [read_text $faults] fault] {
    if {[dict exists $keys name] && [dict get $keys name] eq $name} {
        set fault $keys
    }
}
if {$fault eq ""} {
    fail "$faults has no fault $name"
}
foreach key {patch fails corner} {
    if {![dict exists $fault $key]} {
        fail "fault $name has no $key"
    }
}
if {![regexp {^spec:(\w+)$} [dict get $fault fails] -> row]} {
    fail "fault $name fails [dict get $fault fails], not one spec row"
}
if {![dict exists $rows $row]} {
    fail "fault $name aims at row $row, which $config does not hold"
}
set bench [lindex [split [dict get $rows $row figure] .] 0]
set corner [dict get $fault corner]

# Plant the fault in a copy of the project, built files included
set patch [file normalize [dict get $fault patch]]
if {![regexp -nocase {deliberate} [join [lrange [split [read_text $patch] \n] 0 9] \n]]} {
    fail "[dict get $fault patch] does not say in its first lines that it is a deliberate test bug"
}
set copy [file join $root build stand_in $name]
file delete -force $copy
file mkdir $copy
puts "stand-in: $name: copying the project to $copy"
if {[catch {exec tar -C $root --exclude=./.git --exclude=./build/signoff --exclude=./build/stand_in --exclude=./build/ci \
        --exclude=./build/extracted -cf - . | tar -C $copy -xf - 2>@1} message]} {
    fail "$name: copying the project failed: $message"
}
if {[catch {exec patch -p1 --batch --forward -d $copy -i $patch 2>@1} message]} {
    fail "$name: the patch does not apply: $message"
}
if {[dict exists $fault build]} {
    puts "stand-in: $name: [dict get $fault build]"
    if {[catch {exec bash -c "cd [list $copy] && [dict get $fault build]" > [file join $copy stand_in_build.log] 2>@1}]} {
        fail "$name: the fault's build failed, see [file join $copy stand_in_build.log]"
    }
}

# Run the row's bench on the copy and read the row's status
puts "stand-in: $name: signoff sim $config $bench --corner $corner"
set out [file join $copy build stand_in_sim]
catch {exec bash -c "cd [list $copy] && signoff sim -j 1 [list $config] [list $bench] --corner [list $corner] --out [list $out]" \
    > [file join $copy stand_in_sim.log] 2>@1}
set table [file join $out spec table.md]
set status [row_status $rows [table_status $table] $row $table]
puts "stand-in: $name: $row with the fault at $corner: $status"
if {![string match missed* $status] && ![string match {not measured*} $status]} {
    fail "$name is not caught: $row is $status with the fault"
}
puts "stand-in: $name caught by $row"
