# Model bench arithmetic against known answers

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root bench model_lib.tcl]
cd [file join $::root tests cases]

proc read_case {name} {
    set handle [open $name]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SPICE numbers and deck parameters
puts "model: reading SPICE numbers and deck parameters"
check model_number_kilo {[spice_number 19.2k] == 19200.0}
check model_number_pico {[near [spice_number 300p] 3e-10 1e-24]}
check model_number_mega {[spice_number 1Meg] == 1e6}
check model_number_plain {[spice_number -2.5e3] == -2500.0}
check_error model_number_garbled {spice_number 3x00p} {not a SPICE number*}
set deck ".param rref=100k rfast=19.2k csense=300p chigh=336.6p\nrdis in 0 {rref}\n"
check model_param_found {[deck_param $deck rfast] == 19200.0 && [near [deck_param $deck csense] 3e-10 1e-24]}
check_error model_param_missing {deck_param $deck rslow} {*0 times*}

# Figures printed by a deck
puts "model: parsing a trigger deck's output"
set figures [parse_figures [read_case model_trigger.log]]
lassign [require_figures $figures {vl_ratio vl_ratio_fast delay_ns ipeak_ref} trigger] level levelFast delay peak
check model_figures_print {$level == 0.37997722222 && $levelFast == 0.37963188889 && $delay == 5.32}
check model_figures_meas {$peak == 3.673062e-05}
check_error model_figures_missing {require_figures $figures {ron_ref_ohm} pulldown} {pulldown: no figure ron_ref_ohm}
set garbled [parse_figures [read_case model_trigger_garbled.log]]
check_error model_figures_garbled {require_figures $garbled {vl_ratio vl_ratio_fast} trigger} {*no figure vl_ratio_fast}
check_error model_figures_nan {require_figures {c_pf nan} {c_pf} charge} {*not a finite number*}

# Trigger level and delay from two slopes: level 0.35, delay 5 ns
puts "model: splitting the trip level and the delay"
set tauRef [expr {100e3 * 300e-12}]
set tauFast [expr {19.2e3 * 300e-12}]
set levelRef [expr {0.35 / (1.0 + 5e-9 / $tauRef)}]
set levelFast [expr {0.35 / (1.0 + 5e-9 / $tauFast)}]
set slopeRef [expr {$levelRef * 1.8 / $tauRef}]
set slopeFast [expr {$levelFast * 1.8 / $tauFast}]
set measured [expr {5.0 * (1.0 - $slopeRef / $slopeFast)}]
lassign [trigger_split $levelRef $measured $slopeRef $slopeFast 1.8] k delayNs
check model_split_level {[near $k 0.35 1e-9]} "(k $k)"
check model_split_delay {[near $delayNs 5.0 1e-6]} "(delay $delayNs ns)"
check_error model_split_slopes {trigger_split $levelRef $measured $slopeFast $slopeRef 1.8} {*out of order*}
check_error model_split_no_supply {trigger_split $levelRef $measured $slopeRef $slopeFast 0} {*must be positive*}

# Capacitance from ramps with 1 nA leaking into the node: 300 pF over 1 V at 10 uA
puts "model: capacitance from charge ramps"
set down [expr {300e-12 / (10e-6 - 1e-9)}]
set up [expr {300e-12 / (10e-6 + 1e-9)}]
lassign [ramp_capacitance [expr {10e-6 * $down}] $down [expr {10e-6 * $up}] $up 1.0] capacitance leakage
check model_ramp_capacitance {[near $capacitance 300e-12 1e-18]} "(C $capacitance)"
check model_ramp_leakage {[near $leakage 1e-9 1e-15]} "(leakage $leakage)"
check_error model_ramp_no_time {ramp_capacitance 3e-10 0 3e-10 3e-5 1.0} {*must be positive*}

# Model discharge time and its signed error
puts "model: discharge time and its error"
set time [model_discharge_time 100e3 5.0 300e-12 0.35 1.8 5.0]
check model_discharge_time {[near $time [expr {100005.0 * 300e-12 * log(1 / 0.35) + 5e-9}] 1e-15]}
check model_discharge_time_supply_cancels {[near [model_discharge_time 100e3 5.0 300e-12 0.35 1.4 5.0] $time 1e-15]}
check_error model_discharge_level_above_supply {model_discharge_time 100e3 5.0 300e-12 1.2 1.8 5.0} {*0 < k < 1*}
check_error model_discharge_no_supply {model_discharge_time 100e3 5.0 300e-12 0.35 0 5.0} {*VDD > 0*}
check model_time_error_sign {[near [time_error_pct 30.3 30.0] 1.0 1e-9] && [near [time_error_pct 29.7 30.0] -1.0 1e-9]}
check model_thermistor {[near [thermistor_ohm 25] 100e3 1e-6] && [near [thermistor_ohm -6] 522835 1]
    && [near [thermistor_ohm 64] 19226 1]}

# Ratio error of two times, thermistor slower and faster than its resistance says
puts "model: ratio error of known times"
check model_ratio_error_high {[near [ratio_error_pct 5.8e-6 30e-6 19.2e3 100e3] 0.694444 1e-6]}
check model_ratio_error_low {[near [ratio_error_pct 38.0e-6 30e-6 127.5e3 100e3] -0.653595 1e-6]}
check model_ratio_error_swapped {[near [ratio_error_pct 30e-6 5.8e-6 19.2e3 100e3] 2594.0 1.0]}
check_error model_ratio_error_no_time {ratio_error_pct 0 30e-6 19.2e3 100e3} {*positive times*}

# Model ratio error: exact with no switch or delay, and the known shares of Ron and t_d
set none [model_ratio_error_pct 19.2e3 100e3 0.0 300e-12 0.35 1.8 0.0]
check model_ratio_error_ideal {[near $none 0.0 1e-9]} "($none)"
set tau [expr {300e-12 * log(1 / 0.35)}]
set expected [expr {100.0 * (((19210.0 * $tau + 5e-9) / (100010.0 * $tau + 5e-9)) / 0.192 - 1.0)}]
set shares [model_ratio_error_pct 19.2e3 100e3 10.0 300e-12 0.35 1.8 5.0]
check model_ratio_error_shares {[near $shares $expected 1e-9] && [near $shares 0.1089 0.0005]} "($shares)"
set longer [model_ratio_error_pct 19.2e3 100e3 10.0 300e-12 0.35 1.8 50.0]
check model_ratio_error_delay_ten_times {[near $longer 0.709 0.001] && $longer > 5 * $shares} "($longer)"

# MIM units of the front end's array, from a schematic and from a flat extraction
puts "model: gathering the MIM array"
set schematic [spice_subckts [read_case model_netlist_schematic.spice]]
check model_subckts_read {[lsort [dict keys $schematic]] eq {lobtdc_cap lobtdc_frontend lobtdc_schmitt}}
set units [mim_units $schematic lobtdc_frontend]
check model_mim_hierarchy {[llength $units] == 4 && [lsearch -exact $units {xtrigger/vf vss {w=5 l=5}}] >= 0} "($units)"
lassign [mim_array $units] top bottom parameters others
check model_mim_array_schematic {$top eq "sense" && $bottom eq "vss" && [llength $parameters] == 3 && $others == 1
    && [lindex $parameters 2] eq {w=30 l=30}} "($top $bottom $parameters $others)"
set flat [spice_subckts [read_case model_netlist_flat.spice]]
lassign [mim_array [mim_units $flat lobtdc_frontend]] top bottom parameters others
check model_mim_array_flat {$top eq "xcap_sense" && $bottom eq "vss" && [llength $parameters] == 4 && $others == 1
    && [lindex $parameters 2] eq {l=30 w=30}} "($top $bottom $parameters $others)"
set strayFirst [spice_subckts [read_case model_netlist_stray_first.spice]]
lassign [mim_array [mim_units $strayFirst lobtdc_frontend]] strayTop strayBottom strayParameters strayOthers
check model_mim_array_stray_first {$strayTop eq "sense" && [llength $strayParameters] == 2 && $strayOthers == 1} \
    "($strayTop $strayBottom $strayParameters $strayOthers)"
set cell [mim_subckt model_mim_units $parameters]
set cellLines [split [string trim $cell] \n]
check model_mim_subckt {[llength $cellLines] == 6 && [lindex $cellLines 0] eq ".subckt model_mim_units SENSE VSS"
    && [lindex $cellLines 3] eq "xunit2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30"} "($cellLines)"
check_error model_mim_no_ends {spice_subckts [read_case model_netlist_no_ends.spice]} {*has no .ends}
check_error model_mim_no_frontend {mim_units $schematic lobtdc_frontend_missing} {*no subcircuit lobtdc_frontend_missing}
check_error model_mim_none {mim_array [mim_units [spice_subckts [read_case model_netlist_no_mim.spice]] lobtdc_frontend]} \
    {no cap_mim_m3_1 unit found}
check_error model_mim_three_plates {mim_units [spice_subckts [read_case model_netlist_three_plates.spice]] lobtdc_frontend} \
    {MIM unit with 3 nets*}

# Flat front end and its inner probes
puts "model: probes into a flat front end"
check model_flat_extraction {[flat_cell $flat lobtdc_frontend] && ![flat_cell $schematic lobtdc_frontend]}
check model_flat_leaf {[flat_cell $schematic lobtdc_cap]}
check_error model_flat_no_cell {flat_cell $flat lobtdc_frontend_missing} {*no subcircuit lobtdc_frontend_missing}
set probes [flat_probes "let rail = db(v(xdut_ref.xtrigger.vf))\nsave xload_high.a_634_159# in_ref\nnoise v(xdut.xtrigger.vf) vtarget"]
check model_flat_probes {$probes eq "let rail = db(v(xdut_ref.xtrigger_vf))\nsave xload_high.a_634_159# in_ref\nnoise v(xdut.xtrigger_vf) vtarget"} "($probes)"

# Sweeps whose worst error is positive, then negative
puts "model: worst error and offset fit of known sweeps"
set high [sweep_summary [parse_sweep [read_case model_sweep_high.txt] 4]]
check model_sweep_worst_positive {[near [dict get $high worst] 0.4 1e-9]} "($high)"
check model_sweep_offset_positive {[near [dict get $high offset] 0.05 1e-9] && [near [dict get $high fitted] 0.35 1e-9]} "($high)"
set low [sweep_summary [parse_sweep [read_case model_sweep_low.txt] 3]]
check model_sweep_worst_negative {[near [dict get $low worst] 0.45 1e-9]} "($low)"
check model_sweep_offset_negative {[near [dict get $low offset] -0.125 1e-9] && [near [dict get $low fitted] 0.325 1e-9]} "($low)"
check_error model_sweep_garbled {parse_sweep [read_case model_sweep_garbled.txt] 4} {garbled sweep line*}
check_error model_sweep_short {parse_sweep [read_case model_sweep_high.txt] 5} {*gave 4 readings, not 5}
check_error model_sweep_empty {sweep_summary {}} {empty sweep}

# Sweep CSV
set work [file join $::root build tests model]
file mkdir $work
set csv [file join $work transfer.csv]
write_sweep_csv $csv [parse_sweep [read_case model_sweep_low.txt] 3]
set lines [split [string trim [read_case $csv]] \n]
check model_csv {[llength $lines] == 4 && [lindex $lines 2] eq "-5.0500,490000.000,-71,-0.4500"} "([lindex $lines 2])"

finish
