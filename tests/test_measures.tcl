# Bench measurements against known answers

source [file join [file dirname [info script]] lib.tcl]
cd [file join $::root tests cases]

# Run one case deck and collect its "name = number" lines
proc measure {deck} {
    puts "measures: running $deck"
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Compare a figure with its known value
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    expr {abs([dict get $figures $name] - $expected) <= $tolerance}
}

# Ratio of discharge times, thermistor slower and faster than the reference
set slow [measure measure_ratio_slow.sp]
check ratio_slow_signed {[near $slow ratio_error_signed_pct 0.392157 0.0005]}
check ratio_slow_times {[near $slow t_ref_us 30 0.001] && [near $slow t_ntc_us 38.4 0.001]}
set fast [measure measure_ratio_fast.sp]
check ratio_fast_signed {[near $fast ratio_error_signed_pct -1.041667 0.0005]}
check ratio_fast_magnitude {[near $fast ratio_error_pct 1.041667 0.0005]}
set none [measure measure_ratio_no_crossing.sp]
check ratio_no_crossing_gives_no_figure {![dict exists $none ratio_error_pct]}

# Code, enable to valid and energy
set minus [measure measure_conv_minus20.sp]
check conv_code_minus20 {[near $minus code -20 0] && [near $minus code_error_lsb 0 0]}
check conv_valid_time {[near $minus t_valid_us 100 0.001]}
check conv_energy {[near $minus energy_nj 180 0.01]}
set plus [measure measure_conv_plus23.sp]
check conv_code_plus23 {[near $plus code 23 0] && [near $plus code_error_lsb 43 0]}
set invalid [measure measure_conv_no_valid.sp]
check conv_no_valid_gives_no_figure {![dict exists $invalid t_valid_us] && ![dict exists $invalid energy_nj]}
set short [measure measure_conv_ends_at_valid.sp]
check conv_run_ending_at_valid_gives_no_figure {[dict exists $short code_before] && ![dict exists $short code_error_lsb]}
set senseHigh [measure measure_conv_sense_high.sp]
check conv_sense_high_gives_no_figure {[near $senseHigh sense_before_mv 20 0.01] && ![dict exists $senseHigh code_error_lsb]}
set codeBefore [measure measure_conv_code_before.sp]
check conv_code_before_gives_no_figure {[near $codeBefore code_before 0 0] && ![dict exists $codeBefore code_error_lsb]}

# Mean supply currents, each part larger in turn
set logicHigh [measure measure_idle_logic_high.sp]
check idle_logic_high {[near $logicHigh front_na 100 0.01] && [near $logicHigh logic_na 1000 0.1]
    && [near $logicHigh current_na 1100 0.1] && [near $logicHigh settled_us 1.5 0.001]}
set frontHigh [measure measure_idle_front_high.sp]
check idle_front_high {[near $frontHigh front_na 1000 0.1] && [near $frontHigh logic_na 100 0.01]}
set late [measure measure_idle_late_settle.sp]
check idle_late_settle {[near $late settled_us 2.5 0.001] && [near $late logic_na 1000 0.1]}
set rising [measure measure_idle_never_settles.sp]
check idle_never_settles_gives_no_figure {![dict exists $rising current_na]}
set missing [measure measure_idle_no_logic.sp]
check idle_missing_supply_gives_no_figure {![dict exists $missing current_na]}

finish
