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

# Model reference time and its signed error
puts "model: reference time and its error"
set time [model_reference_time 100e3 5.0 300e-12 0.35 5.0]
check model_reference_time {[near $time [expr {100005.0 * 300e-12 * log(1 / 0.35) + 5e-9}] 1e-15]}
check model_time_error_sign {[near [time_error_pct 30.3 30.0] 1.0 1e-9] && [near [time_error_pct 29.7 30.0] -1.0 1e-9]}
check model_thermistor {[near [thermistor_ohm 25] 100e3 1e-6] && [near [thermistor_ohm -6] 522835 1]}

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
