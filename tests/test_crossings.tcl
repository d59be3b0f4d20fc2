# Crossings record: parsing and judging

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tools crossings.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases crossings_$name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

proc misses {bench figures} {
    lmap miss [crossings::judge $bench $figures] {lindex $miss 0}
}

# Read the configuration's corners
puts "crossings: reading the corners"
set handle [open [file join $::root crossings lobtdc_crossings.toml]]
set corners [crossings::read_corners [read $handle]]
close $handle
set names [lsearch -all -inline -not -exact [dict keys $corners] tt]
check corners_fifteen_crossings {[llength $names] == 15} "([llength $names])"
check corners_slow_hot {[dict get $corners ss_hot] eq {name ss_hot process ss vdd 1.4 temp 64 res high cap high}}
check corners_fast_cold {[dict get $corners ff_cold] eq {name ff_cold process ff vdd 1.95 temp -6 res low cap low}}
check corners_skewed_typical_passives {![dict exists $corners sf_hot res] && [dict get $corners fs_cold process] eq "fs"}
set against 0
dict for {name corner} $corners {
    if {[dict exists $corner res]} {
        set process [dict get $corner process]
        set passives [dict get $corner res]
        if {($process eq "ss" && $passives eq "low") || ($process eq "ff" && $passives eq "high")} { incr against }
    }
}
check corners_passives_against_transistors {$against == 8} "($against)"
check_error corners_garbled_entry {
    crossings::read_corners "\[\[corner\]\]\nname = \"x\"\nvdd = one\n"
} "*line 3*"
check_error corners_missing_temperature {
    crossings::read_corners "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.8\n"
} "*no temp*"

# Parse a captured ratio run at one crossing
puts "crossings: parsing captured runs"
set ratio [crossings::collect [case ratio] ratio [crossings::run_keys ratio ss_hot]]
check ratio_keys {[dict keys $ratio] eq {{ss_hot tntc=64.0} {ss_hot tntc=-6.0}}}
check ratio_hot_figures {[dict get $ratio {ss_hot tntc=64.0} ratio_error_pct] == 0.2063
    && [dict get $ratio {ss_hot tntc=64.0} t_ref_us] == 29.969
    && [dict get $ratio {ss_hot tntc=64.0} t_ntc_us] == 5.7737}
check ratio_cold_figures {[dict get $ratio {ss_hot tntc=-6.0} ratio_error_signed_pct] == -0.048319
    && [dict get $ratio {ss_hot tntc=-6.0} ratio_error_pct] == 0.048319}
check ratio_judged_pass {[misses ratio [dict get $ratio {ss_hot tntc=64.0}]] eq ""}

# Parse a captured Schmitt run, which misses three budgets
set schmitt [crossings::collect [case schmitt] schmitt {ss_hot}]
set figures [dict get $schmitt ss_hot]
check schmitt_figures {[dict get $figures vl_ratio] == 0.42195 && [dict get $figures delay_ns] == 9.607
    && [dict get $figures trip_diff_mv] == -0.9788 && [dict get $figures filter_tau_ns] == 5.8882}
check schmitt_judged {[misses schmitt $figures] eq {trip_diff_mv delay_ns crowbar_peak_ua}} "([misses schmitt $figures])"

# Judge a lone maximum at its edge
puts "crossings: judging at the limits"
check max_just_over_fails {[misses ratio {ratio_error_pct 0.3001}] eq "ratio_error_pct"}
check max_just_under_passes {[misses ratio {ratio_error_pct 0.2999}] eq ""}
check max_at_limit_passes {[misses ratio {ratio_error_pct 0.3}] eq ""}
check max_binding {[lindex [crossings::judge ratio {ratio_error_pct 0.31}] 0 3] == 1}
check max_budget_not_binding {[lindex [crossings::judge schmitt {vl_ratio 0.3 trip_diff_mv 0 delay_ns 5.01
    crowbar_peak_ua 1 filter_tau_ns 1}] 0 3] == 0}

# Judge a minimum and maximum at both edges
set base {vl_ratio 0.3 trip_diff_mv 0 delay_ns 1 crowbar_peak_ua 1 filter_tau_ns 1}
check range_below_minimum_fails {[misses schmitt [dict replace $base vl_ratio 0.2499]] eq "vl_ratio"}
check range_above_minimum_passes {[misses schmitt [dict replace $base vl_ratio 0.2501]] eq ""}
check range_below_maximum_passes {[misses schmitt [dict replace $base vl_ratio 0.4499]] eq ""}
check range_above_maximum_fails {[misses schmitt [dict replace $base vl_ratio 0.4501]] eq "vl_ratio"}
check range_negative_over_fails {[misses schmitt [dict replace $base trip_diff_mv -0.2001]] eq "trip_diff_mv"}
check range_negative_under_passes {[misses schmitt [dict replace $base trip_diff_mv -0.1999]] eq ""}
check range_positive_over_fails {[misses schmitt [dict replace $base trip_diff_mv 0.2001]] eq "trip_diff_mv"}

# Pick the worst run in both orders
set forward [crossings::worst ratio ratio_error_pct {a {ratio_error_pct 0.1} b {ratio_error_pct 0.25}}]
set backward [crossings::worst ratio ratio_error_pct {b {ratio_error_pct 0.25} a {ratio_error_pct 0.1}}]
check worst_max_forward {$forward eq {b 0.25}} "($forward)"
check worst_max_backward {$backward eq {b 0.25}} "($backward)"
set forward [crossings::worst schmitt vl_ratio {a {vl_ratio 0.27} b {vl_ratio 0.44}}]
set backward [crossings::worst schmitt vl_ratio {b {vl_ratio 0.44} a {vl_ratio 0.27}}]
check worst_range_near_maximum {$forward eq {b 0.44} && $backward eq {b 0.44}} "($forward, $backward)"
set forward [crossings::worst schmitt vl_ratio {a {vl_ratio 0.26} b {vl_ratio 0.43}}]
set backward [crossings::worst schmitt vl_ratio {b {vl_ratio 0.43} a {vl_ratio 0.26}}]
check worst_range_near_minimum {$forward eq {a 0.26} && $backward eq {a 0.26}} "($forward, $backward)"
set forward [crossings::worst schmitt trip_diff_mv {a {trip_diff_mv -0.9} b {trip_diff_mv 0.1}}]
set backward [crossings::worst schmitt trip_diff_mv {b {trip_diff_mv 0.1} a {trip_diff_mv -0.9}}]
check worst_range_negative_outside {$forward eq {a -0.9} && $backward eq {a -0.9}} "($forward, $backward)"

# Take mismatch statistics from a values table
puts "crossings: reading mismatch samples"
set samples [crossings::read_samples [case mismatch_values] ratio_mismatch]
check samples_places {[dict keys $samples] eq {{tt tntc=64.0} {tt tntc=-6.0}}}
lassign [crossings::statistics [dict get $samples {tt tntc=64.0}]] largest mean sigma
check samples_statistics {$largest == 0.4 && abs($mean - 0.25) < 1e-12 && abs($sigma - 0.1290994) < 1e-6}
lassign [crossings::statistics [lreverse [dict get $samples {tt tntc=64.0}]]] reversed
check samples_worst_reversed {$reversed == 0.4}
lassign [crossings::statistics [dict get $samples {tt tntc=-6.0}]] largest mean sigma
check samples_second_place {$largest == 0.15 && abs($mean - 0.1) < 1e-12 && abs($sigma - 0.0707107) < 1e-6}

# Find the figure on signoff's mismatch summary line
check mismatch_line_found {[crossings::check_mismatch_line [case mismatch] {tt tntc=64.0}] eq "0.011182..0.10604(sigma 0.02)"}
check_error mismatch_line_missing_figure {crossings::check_mismatch_line [case mismatch] {tt tntc=-6.0}} "*is missing*"
check_error mismatch_line_absent {crossings::check_mismatch_line [case ratio] {tt tntc=64.0}} "*printed no line*"

# Fail loudly on what can't be read
puts "crossings: unreadable input"
check_error missing_figure {crossings::collect [case missing] ratio [crossings::run_keys ratio ss_hot]} "*is missing*"
check_error garbled_figure {crossings::collect [case garbled] ratio {{ss_hot tntc=64.0}}} "*garbled figure*"
check_error garbled_line {crossings::parse_line "ratio ss_hot tntc=64.0 t_ref_us=29.969"} "garbled line*"
check_error truncated_list {crossings::parse_line "schmitt ss_hot: vl_ratio=0.42 and 3 more"} "*garbled figure*"
check_error failed_run {crossings::collect [case failed] ratio [crossings::run_keys ratio ss_hot]} "*printed no figure*"
check_error crossing_without_line {crossings::collect [case ratio] ratio [crossings::run_keys ratio {ss_hot ff_cold}]} "*ff_cold tntc=64.0 printed no line*"
check_error empty_output {crossings::collect "SIGNOFF ERROR: no bench" schmitt {ss_hot}} "*printed no line*"
check_error unasked_run {crossings::collect [case ratio] ratio {{ss_hot tntc=64.0}}} "*not asked for*"
check_error judged_figure_missing {crossings::judge ratio {t_ref_us 29.969}} "*ratio_error_pct is missing*"
check_error judged_not_a_number {crossings::judge ratio {ratio_error_pct nan}} "*not a number*"
check_error worst_of_nothing {crossings::worst ratio ratio_error_pct {}} "*no run*"
check_error statistics_one_sample {crossings::statistics {0.1}} "*two or more*"
check_error samples_garbled {crossings::read_samples "row,where,value,unit,netlist\nratio_mismatch,tt tntc=64.0 sample 1,0.1\n" ratio_mismatch} "*garbled values line*"
check_error samples_no_header {crossings::read_samples "ratio_mismatch,tt tntc=64.0 sample 1,0.1,%,schematic" ratio_mismatch} "*no header*"

# Record an unreadable run instead of skipping it
set results [crossings::collect [case failed] ratio [crossings::run_keys ratio ss_hot] errors]
check failed_run_recorded {[dict exists $errors {ss_hot tntc=64.0}] && [dict keys $results] eq {{ss_hot tntc=-6.0}}}
lassign [crossings::bench_section ratio [crossings::run_keys ratio ss_hot] $results $errors {signoff sim} 1.0] section recorded
check failed_run_in_record {[string match "*| ss_hot | 64 C |*fail: *printed no figure*" $section]
    && [lindex $recorded 0 5] eq "unread"}

finish
