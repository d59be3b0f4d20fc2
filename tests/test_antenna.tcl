# Antenna report reader against known logs

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tools antenna_report.tcl]
cd [file join $::root tests cases]

# Read the known clean log and the log with three violations
puts "antenna: reading known logs"
set clean [read_antenna_log antenna_clean.txt]
check clean_cell {[dict get $clean cell] eq "lobtdc_frontend"}
check clean_no_violation {[dict get $clean violations] == 0}
check clean_devices {[dict get $clean devices] == 117}
set dirty [read_antenna_log antenna_violation.txt]
check violation_count {[dict get $dirty violations] == 3}

# Judge through the script, which must fail on the violation
puts "antenna: judging through the script"
set script [file join $::root tools antenna_report.tcl]
check script_passes_clean {![catch {exec tclsh $script antenna_clean.txt}]}
check script_fails_violation {[catch {exec tclsh $script antenna_violation.txt} message] && [string match "*3 antenna violations*" $message]}
check script_fails_missing {[catch {exec tclsh $script antenna_none.txt}]}

# Refuse broken logs
puts "antenna: refusing broken logs"
check_error missing_log {read_antenna_log antenna_none.txt} {no readable log*}
check_error garbled_count {read_antenna_log antenna_garbled.txt} {unreadable line*}
check_error unfinished_check {read_antenna_log antenna_unfinished.txt} {*no 'done' line*}
check_error no_devices {read_antenna_log antenna_no_devices.txt} {no transistor*}
check_error count_disagrees {read_antenna_log antenna_count_short.txt} {*2 violations counted but 3 listed*}

finish
