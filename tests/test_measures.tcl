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
set late [measure measure_ratio_late_reference.sp]
check ratio_reference_released_early_gives_no_figure {![dict exists $late ratio_error_pct] && ![dict exists $late t_ref_us]}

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

# Precharge leakage, array capacitance and settling, each switch leakiest in turn
set lowWorst [measure measure_precharge_low_worst.sp]
check precharge_low_worst {[near $lowWorst ileak_off_na 3 0.001] && [near $lowWorst cap_pf 313 0.01]
    && [near $lowWorst settle_ppm 5 0.01]}
set topWorst [measure measure_precharge_top_worst.sp]
check precharge_top_worst {[near $topWorst ileak_off_na 3 0.001] && [near $topWorst cap_pf 150 0.01]
    && [near $topWorst settle_ppm -2 0.01]}
set midWorst [measure measure_precharge_mid_worst.sp]
check precharge_mid_worst_outward_ignored {[near $midWorst ileak_off_na 3 0.001]}
set noTop [measure measure_precharge_no_top.sp]
check precharge_missing_switch_gives_no_figure {![dict exists $noTop ileak_off_na] && [near $noTop cap_pf 313 0.01]}
set opOnly [measure measure_precharge_op_only.sp]
check precharge_missing_analyses_give_no_figure {[near $opOnly ileak_off_na 3 0.001]
    && ![dict exists $opOnly cap_pf] && ![dict exists $opOnly settle_ppm]}

# Trigger jitter from kT/C noise through a gain of 10
set untripped [measure measure_jitter_untripped.sp]
check jitter_noise {[near $untripped noise_uv 3.67359 0.005] && [near $untripped rail_noise_uv 20.3518 0.02]}
check jitter_slope_and_time {[near $untripped slope_v_per_us 0.121528 0.00001]
    && [near $untripped t_discharge_us 5.44010 0.0001]}
check jitter_pct {[near $untripped jitter_pct 5.55659e-4 1e-6]}
set tripped [measure measure_jitter_tripped.sp]
check jitter_tripped_gives_no_figure {![dict exists $tripped jitter_pct] && ![dict exists $tripped noise_uv]}
set noPoint [measure measure_jitter_no_point.sp]
check jitter_no_point_gives_no_figure {![dict exists $noPoint jitter_pct]}
set noSlope [measure measure_jitter_no_slope.sp]
check jitter_missing_slope_gives_no_figure {![dict exists $noSlope jitter_pct] && ![dict exists $noSlope slope_v_per_us]}
set noRail [measure measure_jitter_no_rail.sp]
check jitter_missing_rail_noise_gives_no_figure {![dict exists $noRail rail_noise_uv] && ![dict exists $noRail jitter_pct]}

# Pull-down on-resistance, each switch leakier in turn at each drain level, and driver delay
set ntcLeakier [measure measure_pulldown_ntc_leakier.sp]
check pulldown_ron {[near $ntcLeakier ron_ntc_ohm 4 0.0001] && [near $ntcLeakier ron_ref_ohm 6 0.0001]}
check pulldown_ntc_leakier {[near $ntcLeakier ileak_0p5_na 2 0.001] && [near $ntcLeakier ileak_0p9_na 4 0.001]
    && [near $ntcLeakier ileak_1p95_na 6 0.001]}
set refLeakier [measure measure_pulldown_ref_leakier.sp]
check pulldown_ref_leakier {[near $refLeakier ileak_0p5_na 2 0.001] && [near $refLeakier ileak_0p9_na 4 0.001]
    && [near $refLeakier ileak_1p95_na 6 0.001] && [near $refLeakier ron_ntc_ohm 5 0.0001]}
set noRef [measure measure_pulldown_no_1p95_ref.sp]
check pulldown_missing_switch_gives_no_figure {![dict exists $noRef ileak_1p95_na] && [near $noRef ron_ref_ohm 6 0.0001]}
check pulldown_driver_delay {[near $ntcLeakier driver_delay_ns 2 0.0001] && [near $refLeakier driver_delay_ns 3 0.0001]}
check pulldown_gate_never_rising_gives_no_figure {![dict exists $noRef driver_delay_ns]}

# Trigger levels, delays, crowbar and filter from known slopes and edges
set known [measure measure_schmitt_known.sp]
check schmitt_levels {[near $known vl_ratio 0.388889 0.000002] && [near $known vl_ratio_fast 0.388333 0.000002]
    && [near $known vh_ratio 0.4 0.000002] && [near $known trip_diff_mv -1 0.001]}
check schmitt_delays {[near $known delay_ns 5 0.01] && [near $known delay_high_ns 6 0.01]}
check schmitt_crowbar {[near $known crowbar_peak_ua 40 0.01] && [near $known trip_current_ua 25 0.01]
    && [near $known crowbar_nj 0.99 0.0005]}
check schmitt_filter {[near $known filter_tau_ns 5 0.001]}
check schmitt_slopes {[near $known slope_ref_v_per_us 0.05 0.00001] && [near $known slope_fast_v_per_us 0.2 0.00001]}
set neverTrips [measure measure_schmitt_fast_never_trips.sp]
check schmitt_no_crossing_gives_no_figure {![dict exists $neverTrips vl_ratio_fast] && ![dict exists $neverTrips delay_ns]
    && ![dict exists $neverTrips slope_fast_v_per_us]
    && ![dict exists $neverTrips trip_diff_mv] && [near $neverTrips filter_tau_ns 5 0.001]}
set aboveLevel [measure measure_schmitt_fast_above_level.sp]
check schmitt_input_above_level_gives_no_figure {![dict exists $aboveLevel delay_ns]
    && ![dict exists $aboveLevel trip_current_ua]}
set noRailAc [measure measure_schmitt_no_rail.sp]
check schmitt_missing_rail_analysis_gives_no_figure {![dict exists $noRailAc filter_tau_ns] && [near $noRailAc vl_ratio 0.388889 0.000002]}

# Wake-up period, start-up, current and edge, settled period longer and shorter than the first ones
set known [measure measure_wake_known.sp]
check wake_known_period {[near $known period_ms 1 0.000001] && [near $known interval_error_pct 2.4 0.0001]}
check wake_known_startup {[near $known startup_ms 2.31 0.000001]}
check wake_known_current_and_edge {[near $known current_na 10 0.001] && [near $known edge_ns 8 0.01]}
check wake_resistor_noise {[near $known poly_noise_ratio 1 0.001]}
set shorter [measure measure_wake_shorter.sp]
check wake_shorter_period {[near $shorter period_ms 0.8 0.000001] && [near $shorter interval_error_pct -18.08 0.0001]
    && [near $shorter startup_ms 3.8 0.000001]}
set fewEdges [measure measure_wake_few_edges.sp]
check wake_few_edges_give_no_figure {![dict exists $fewEdges period_ms] && ![dict exists $fewEdges startup_ms]
    && ![dict exists $fewEdges current_na] && ![dict exists $fewEdges edge_ns]}
set unsettled [measure measure_wake_ramp_unsettled.sp]
check wake_edges_on_the_ramp_give_no_figure {![dict exists $unsettled period_ms] && ![dict exists $unsettled startup_ms]}
set alternating [measure measure_wake_never_settles.sp]
check wake_no_settled_period_gives_no_startup {[near $alternating period_ms 1.066667 0.000001]
    && ![dict exists $alternating startup_ms]}
set silent [measure measure_wake_silent_resistor.sp]
check wake_silent_resistor {[near $silent poly_noise_ratio 0 0.001]}

finish
