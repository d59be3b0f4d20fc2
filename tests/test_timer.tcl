# Always-on timer with the conversion logic

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
cd $::root

# Compile the timer testbench with both macros' RTL as mk/logic.mk lists it
puts "timer: compiling the testbench"
set work [file join build tests timer]
file mkdir $work
set sources [all_rtl_sources]
set bench [file join $work timer.vvp]
exec iverilog -g2012 -Wall -Wno-timescale -o $bench {*}$sources tests/bench/lobtdc_discharge_stub.sv bench/lobtdc_oscillator_stub.sv tests/bench/lobtdc_timer_tb.sv 2>@1

# Run one scenario and read its figures; a run that ends without done fails
proc scenario {bench name args} {
    puts "timer: scenario $name $args"
    set output [exec vvp -n $bench +scenario=$name {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[string match "*ERROR*" $line] || [string match "*unknown scenario*" $line]} {
            error "timer testbench: $line"
        }
    }
    if {![dict exists $figures done] || [dict exists $figures timeout]} {
        error "timer testbench did not finish scenario $name"
    }
    return $figures
}

# Check the figures that every scenario prints
proc clean_run {prefix figures} {
    foreach key {unknown_outputs enable_low_errors order_errors slow_power_downs valid_at_start timer_clock_edges_after_valid} {
        check ${prefix}_$key {[dict get $figures $key] == 0} "([dict get $figures $key])"
    }
}

# Timer mode from X at INTERVAL = 0: three readings, 128 wake-up periods apart
set interval [scenario $bench interval]
clean_run interval $interval
check interval_three_readings {[dict get $interval starts] == 3}
check interval_first_start {[dict get $interval first_start_periods] == 130} "([dict get $interval first_start_periods])"
check interval_exact {[dict get $interval interval_1_periods] == 128 && [dict get $interval interval_2_periods] == 128} \
    "([dict get $interval interval_1_periods], [dict get $interval interval_2_periods])"
set expected [ratio_code [expr {39500.0 / 31000.0}]]
foreach number {1 2 3} {
    check interval_code_$number {[dict get $interval timer_code_$number] == $expected} "([dict get $interval timer_code_$number] against $expected)"
}

# INTERVAL changed to 1 in the second interval takes effect at the next start
set change [scenario $bench interval_change]
clean_run change $change
check change_takes_effect_next {[dict get $change interval_1_periods] == 128 && [dict get $change interval_2_periods] == 256} \
    "([dict get $change interval_1_periods], [dict get $change interval_2_periods])"

# EN toggled in timer mode changes nothing
set toggled [scenario $bench interval +toggle_enable]
clean_run toggled $toggled
foreach key {first_start_periods interval_1_periods interval_2_periods timer_code_1 timer_code_2 timer_code_3 timer_ref_count_1 timer_ref_count_2 timer_ref_count_3} {
    check toggled_same_$key {[dict get $toggled $key] == [dict get $interval $key]} "([dict get $toggled $key] against [dict get $interval $key])"
}

# TIMER falling in a timer reading, and rising in a host reading, end it at once
set fall [scenario $bench timer_fall]
clean_run fall $fall
set rise [scenario $bench timer_rise]
clean_run rise $rise

# Host readings: EN_C 128 CLK cycles after EN, and the counts of the logic alone
set host [scenario $bench host]
clean_run host $host
check host_enable_delay {[dict get $host host_enable_delay_cycles] in {128 129}} "([dict get $host host_enable_delay_cycles])"
set logicBench [compile_bench [file join build tests timer_logic]]
set alone [run_bench $logicBench [list +readings=1 +ref_ns_1=31000 +ntc_ns_1=39500]]
foreach number {1 2 3} {
    check host_code_$number {[dict get $host host_code_$number] == [dict get $alone 1 code]} "([dict get $host host_code_$number])"
    check host_ref_count_$number {[dict get $host host_ref_count_$number] == [dict get $alone 1 ref_count]} \
        "([dict get $host host_ref_count_$number] against [dict get $alone 1 ref_count])"
    check host_ntc_count_$number {[dict get $host host_ntc_count_$number] == [dict get $alone 1 ntc_count]} \
        "([dict get $host host_ntc_count_$number] against [dict get $alone 1 ntc_count])"
}

# A scenario that does not exist must fail
check_error scenario_unknown {scenario $bench nowhere} {*unknown scenario*}

finish
