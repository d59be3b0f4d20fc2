# Stand-in for rows that the spec judge does not reach

source [file join [file dirname [info script]] lib.tcl]
cd [file join $::root tests cases]
set script [file join $::root tools spec_stand_in.tcl]

# Run the stand-in and report its exit status and output
proc stand_in {table args} {
    set status [catch {exec tclsh $::script stand_in_config.toml $table {*}$args 2>@1} output]
    list $status $output
}

puts "stand-in: rows met and missed"
lassign [stand_in stand_in_table_met.md late_row own_row] status output
check stand_in_met_passes {$status == 0 && [string match "*late_row: met on the schematic*" $output]} "($output)"
lassign [stand_in stand_in_table_missed.md late_row own_row] status output
check stand_in_missed_fails {$status != 0 && [string match "*late_row: missed*" $output]} "($output)"
lassign [stand_in stand_in_table_missed.md own_row late_row] status output
check stand_in_missed_fails_in_either_order {$status != 0 && [string match "*1 of 2 rows are not met*" $output]} "($output)"
lassign [stand_in stand_in_table_unmeasured.md late_row own_row] status output
check stand_in_unmeasured_fails {$status != 0 && [string match "*own_row: not measured*" $output]} "($output)"
lassign [stand_in stand_in_table_met.md first_row] status output
check stand_in_locked_row_found {$status == 0} "($output)"

puts "stand-in: broken input"
lassign [stand_in stand_in_table_no_row.md own_row] status output
check stand_in_missing_line_fails {$status != 0 && [string match "*has no line for row own_row*" $output]} "($output)"
lassign [stand_in stand_in_table_garbled.md late_row] status output
check stand_in_garbled_fails {$status != 0 && [string match "*columns, not 8*" $output]} "($output)"
lassign [stand_in stand_in_table_none.md late_row] status output
check stand_in_missing_table_fails {$status != 0 && [string match "*cannot read*" $output]} "($output)"
lassign [stand_in stand_in_table_met.md no_such_row] status output
check stand_in_unknown_row_fails {$status != 0 && [string match "*has no row no_such_row*" $output]} "($output)"
lassign [stand_in stand_in_table_met.md] status output
check stand_in_no_row_named_fails {$status != 0 && [string match "*usage*" $output]} "($output)"

# Refuse faults that cannot be planted as given
puts "stand-in: faults that cannot be planted"
set faultScript [file join $::root tools fault_stand_in.tcl]
proc plant {name} {
    set status [catch {exec tclsh $::faultScript stand_in_config.toml stand_in_faults.txt $name 2>@1} output]
    list $status $output
}
lassign [plant no_such_slip] status output
check fault_unknown_fails {$status != 0 && [string match "*has no fault no_such_slip*" $output]} "($output)"
lassign [plant no_corner_slip] status output
check fault_without_corner_fails {$status != 0 && [string match "*no_corner_slip has no corner*" $output]} "($output)"
lassign [plant lvs_slip] status output
check fault_not_on_a_row_fails {$status != 0 && [string match "*fails lvs, not one spec row*" $output]} "($output)"
lassign [plant stray_row_slip] status output
check fault_on_missing_row_fails {$status != 0 && [string match "*aims at row no_such_row*" $output]} "($output)"
lassign [plant plain_patch_slip] status output
check fault_plain_patch_fails {$status != 0 && [string match "*does not say in its first lines*" $output]} "($output)"
