# Pull-down drawn at another length

# A copy of the layout script, its size table and the schematics is made in
# its own folder, with the pull-down length at 0.3 um in the table and in the
# schematic alike, and the pull-down pair alone must pass DRC and LVS there.

source [file join [file dirname [info script]] lib.tcl]
set scratch [file join $::root build tests pulldown_length]
set length 0.3

# Run a command in the copy; returns its exit status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

# Copy the sources
puts "pulldown length: copying the layout script and schematics to $scratch"
file delete -force $scratch
file mkdir [file join $scratch build layout] [file join $scratch signoff]
file copy [file join $::root layout] [file join $::root spice] $scratch
cd $scratch

# Change the length in the table and the schematic
proc edit {path pattern replacement} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count [regsub -all $pattern $text $replacement text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $count
}
set table_edits [edit layout/sizes.tcl {(lobtdc_pulldown\s+x(ntc|ref)\s+\S+\s+\{w \S+ l )0\.26} "\\1$length"]
set schematic_edits [edit spice/lobtdc_pulldown.spice {(sky130_fd_pr__nfet_01v8 w=\S+ l=)0\.26} "\\1$length"]
check length_changed_in_table {$table_edits == 2} "($table_edits edits)"
check length_changed_in_schematic {$schematic_edits == 2} "($schematic_edits edits)"

# Draw the pull-down pair alone
puts "pulldown length: drawing lobtdc_pulldown at L = $length um"
set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lassign [run env LAYOUT_CELLS=lobtdc_pulldown magic -dnull -noconsole -rcfile $rc layout/core.tcl < /dev/null] status output
check drawn {$status == 0 && [file size build/layout/lobtdc_pulldown.gds] > 0} "(status $status)"
check drawn_at_new_pitch {[string match "*at a pitch of [expr {$length + 0.29}] um*" $output]}

# Sign off the copy's pull-down pair in a configuration of its own
set handle [open signoff/pulldown_length.toml w]
puts $handle {kind = "analog"
kit = "sky130"

[library]
cells = ["lobtdc_pulldown"]
schematic = "spice/{cell}.spice"
layout = "build/layout/{cell}.gds"}
close $handle
puts "pulldown length: LVS"
lassign [run signoff extract signoff/pulldown_length.toml lobtdc_pulldown] status output
check lvs_match {$status == 0 && [string match "*wrote build/extracted/lobtdc_pulldown.spice*" $output]} "([string range $output 0 400])"
puts "pulldown length: DRC"
lassign [run signoff run signoff/pulldown_length.toml --only drc] status output
check drc_clean {$status == 0 && [regexp -line {^PASS\s+drc\s} $output]} "([string range $output 0 600])"

finish
