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

# Setup check and the multicycle path lists
puts "flow: setup check and multicycle lists"
check setup_check_clean {[llength [setup_problems ""]] == 0}
set problems [setup_problems [case flow_check_unconstrained.txt]]
check setup_check_unconstrained {$problems eq {{2 unconstrained endpoints} {1 unclocked register/latch pin}}} "($problems)"
check_error setup_check_garbled {setup_problems [case flow_check_garbled.txt]} {unexpected line*}
check multicycle_counts {[dict get [object_counts [case flow_multicycle.txt] {divide_launch search_capture}] divide_launch] == 64}
check_error multicycle_empty {object_counts [case flow_multicycle_empty.txt] {divide_launch divide_capture}} {divide_capture matches no instance}
check_error multicycle_missing {object_counts [case flow_multicycle.txt] {divide_launch step_launch}} {no count of step_launch}

# Routed TRIG net and the benches' load
puts "flow: TRIG net and the benches' load on it"
set trigger [net_load [case flow_trig_net.txt] TRIG]
check trig_net_total {[near [dict get $trigger total] 2.13 1e-9]}
check trig_net_wire {[near [dict get $trigger wire] 0.33 1e-9]}
check trig_net_one_buffer {[dict get $trigger loads] eq {sync.trigger_buffer/A} && [dict get $trigger driver] eq "TRIG"}
set twoLoads [net_load [case flow_trig_net_two_loads.txt] TRIG]
check trig_net_two_loads {[llength [dict get $twoLoads loads]] == 2 && [near [dict get $twoLoads total] 10.3 1e-9]}
check_error trig_net_garbled {net_load [case flow_trig_net_garbled.txt] TRIG} {unexpected line*}
check_error trig_net_other_net {net_load [case flow_trig_net.txt] EN} {*not EN*}
check_error trig_net_missing {net_load "Net TRIG" TRIG} {*lacks*}
set liberty [case flow_liberty.txt]
check liberty_buffer_input {[near [liberty_pin_capacitance $liberty sky130_fd_sc_hd__buf_2 A] 1.727 1e-9]}
check liberty_inverter_input {[near [liberty_pin_capacitance $liberty sky130_fd_sc_hd__inv_4 A] 9.0 1e-9]}
check_error liberty_no_cell {liberty_pin_capacitance $liberty sky130_fd_sc_hd__buf_8 A} {*no cell*}
check_error liberty_output_pin {liberty_pin_capacitance $liberty sky130_fd_sc_hd__buf_2 X} {*no capacitance*}
set kit [case flow_kit_cells.txt]
set light [case flow_deck_light.sp]
set heavy [case flow_deck_heavy.sp]
check bench_load_light_first {[near [trigger_bench_load [list $light $heavy] $kit $liberty] 1.727 1e-9]}
check bench_load_light_last {[near [trigger_bench_load [list $heavy $light] $kit $liberty] 1.727 1e-9]}
check bench_load_heavy {[near [trigger_bench_load [list $heavy] $kit $liberty] 9.5 1e-9]}
check_error bench_load_unknown_element {trigger_bench_load [list $light [case flow_deck_unknown.sp]] $kit $liberty} {*rleak*}
set bareDeck "trigger load fixture with nothing on trig\nxfe vdda 0 sense ntc ref pre_b pd_ntc pd_ref trig lobtdc_frontend\n.end"
check_error bench_load_nothing_on_trig {trigger_bench_load [list $light $bareDeck] $kit $liberty} {no load on trig*}
check_error bench_load_unknown_cell {trigger_bench_load [list $light] {} $liberty} {*no subcircuit*}

# Cells and flops of the routed netlist
puts "flow: cells and flops"
check cell_counts {[cell_counts [case flow_netlist.v]] eq {4 2}} "([cell_counts [case flow_netlist.v]])"
check_error cell_counts_empty {cell_counts "module lobtdc_logic; endmodule"} {*no kit cell*}

# Register groups by name and by the registers that logic feeds
puts "flow: energy groups"
foreach {name group} {
    {sync.trig_meta$_DFF_PN0_} synchronisers
    {sync.trigger_buffer} synchronisers
    {counter.count_high[3]$_DFF_PN0_} counter
    {counter.reference_error$_DFF_PN0_} counter
    {divider.quotient[21]$_DFF_PN0_} divider
    {divider.phase$_DFF_PN0_} divider
    {sequencer.probe[7]$_DFF_PN0_} search_table
    {sequencer.CODE[0]$_DFF_PN0_} code
    {sequencer.PD_NTC$_DFF_PN0_} sequencer
    {sequencer.phase$_DFF_PN0_} sequencer
    {sequencer.code_gate.gate} clock_tree
    {clock_input.gate} clock_tree
    {clkbuf_leaf_3_clock} clock_tree
    {delaybuf_2_clk} clock_tree
} {
    check group_of_[regsub -all {\W+} $name _] {[instance_group $name {}] eq $group} "([instance_group $name {}])"
}
set powers [instance_powers [case flow_instances.txt]]
set loads [instance_loads [case flow_loads.txt]]
set groups [group_powers $powers $loads]
foreach {group watts} {divider 3.2e-6 code 1.6e-7 search_table 6.5e-7 counter 1e-6 synchronisers 5e-7
        sequencer 6e-7 clock_tree 2.3e-6 other 1e-12} {
    check group_power_$group {[near [dict get $groups $group] $watts 1e-15]} "([dict get $groups $group] W)"
}
check group_power_sum {[near [tcl::mathop::+ {*}[dict values $groups]] [tcl::mathop::+ {*}[dict values $powers]] 1e-15]}
check_error group_power_load_missing {group_powers $powers [instance_loads [case flow_loads_missing.txt]]} {*lacks _1301_*}
check_error group_power_unknown_endpoint {group_powers $powers [instance_loads [case flow_loads_unknown.txt]]} {*mystery_cell*}
check_error instance_power_garbled {instance_powers [case flow_instances_garbled.txt]} {unexpected line*}

finish
