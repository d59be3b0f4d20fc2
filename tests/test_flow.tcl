# Flow report parsers against known reports

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root flow flow_lib.tcl]
cd [file join $::root tests cases]

# Read one case file
proc case {name} {
    read_report $name
}

# Compare a number with its known value
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Routing and antenna violations
puts "flow: routing and antenna counts"
set clean [case flow_route_clean.txt]
set dirty [case flow_route_dirty.txt]
check route_clean {[route_violations $clean [case flow_drc_empty.txt]] == 0}
check route_last_iteration {[route_violations $dirty [case flow_drc_two.txt]] == 2}
check antenna_clean {[antenna_violations $clean] == 0}
check antenna_after_routing {[antenna_violations $dirty] == 3}
check_error route_report_disagrees {route_violations $clean [case flow_drc_two.txt]} {*lists 2*counts 0*}
check_error route_report_garbled {route_violations $dirty [case flow_drc_garbled.txt]} {unexpected line*}
check_error route_log_without_count {route_violations [case flow_run.txt] {}} {*no violation count*}
check_error antenna_check_missing {antenna_violations [case flow_route_no_antenna.txt]} {*no antenna check*}
check_error route_report_missing {read_report flow_drc_none.txt} {*missing*}

# Worst slack of the two corners, each corner worst in turn
puts "flow: worst slack over the slow and fast corners"
set slowSetup [worst_slacks [case flow_slack_slow_setup.txt] {slow fast}]
check slack_setup_from_slow {[near [dict get $slowSetup setup] 3.3949 1e-6]}
check slack_hold_from_fast {[near [dict get $slowSetup hold] 0.1347 1e-6]}
set fastSetup [worst_slacks [case flow_slack_fast_setup.txt] {slow fast}]
check slack_setup_from_fast {[near [dict get $fastSetup setup] -0.31 1e-6]}
check slack_hold_from_slow {[near [dict get $fastSetup hold] -0.042 1e-6]}
check_error slack_corner_missing {worst_slacks [case flow_slack_one_corner.txt] {slow fast}} {*corner fast*}
check_error slack_no_paths {worst_slacks [case flow_slack_no_paths.txt] {slow fast}} {*no paths*}
check_error slack_garbled {worst_slacks [case flow_slack_garbled.txt] {slow fast}} {unexpected line*}

# Power, annotation and energy
puts "flow: power, annotated share and energy"
set power [case flow_power.txt]
set watts [total_power [report_section $power power]]
check power_total {[near $watts 4.07558e-4 1e-10]}
check annotated_share {[near [annotated_share [report_section $power activity]] 98.864885 1e-4]}
check energy_nj {[near [conversion_energy $watts [case flow_run.txt]] 38.51817 1e-4]}
set garbled [case flow_power_garbled.txt]
check_error power_total_garbled {total_power [report_section $garbled power]} {*total*}
check_error activity_without_unannotated {annotated_share [report_section $garbled activity]} {*unannotated*}
check_error power_section_missing {report_section [case flow_run.txt] power} {*no power section*}
check_error energy_without_valid {conversion_energy $watts [case flow_run_no_valid.txt]} {*valid_rise_ns*}

finish
