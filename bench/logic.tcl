# Logic bench for sign-off

set root [file normalize [file join [file dirname [info script]] ..]]

# Typical model parameters and the logic's clock
set modelParameters {VDD 1.8 K 0.35 RON 6.0 C 306e-12 T_D 5.0}
set clockNs 31.25

# Thermistor resistance at a temperature in C
proc thermistor_ohms {celsius} {
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        error "expected a temperature in C, got \"$celsius\""
    }
    expr {100e3 * exp(4250.0 * (1.0 / ($celsius + 273.15) - 1.0 / 298.15))}
}

# Resistance whose model discharge ends half a cycle after a count's edge
proc count_ohms {count} {
    if {![string is integer -strict $count] || $count < 0 || $count > 65535} {
        error "expected a count from 0 to 65535, got \"$count\""
    }
    set parameters $::modelParameters
    set ns [expr {($count + 0.5) * $::clockNs - [dict get $parameters T_D]}]
    expr {$ns * 1e-9 / ([dict get $parameters C] * log(1.0 / [dict get $parameters K]))
        - [dict get $parameters RON]}
}

# Resistance of one side of a case: {ohms R}, {celsius T} or {count N}
proc side_ohms {side} {
    if {[llength $side] != 2} { error "expected a kind and a value, got \"$side\"" }
    lassign $side kind value
    switch -- $kind {
        ohms {
            if {![string is double -strict $value] || $value < 0} {
                error "expected a resistance in ohms, got \"$value\""
            }
            return $value
        }
        celsius { return [thermistor_ohms $value] }
        count { return [count_ohms $value] }
        default { error "unknown kind \"$kind\" in \"$side\"" }
    }
}

# Plusargs of one case: name, thermistor, reference and an optional abort step
proc case_arguments {number case} {
    if {[llength $case] ni {3 4}} { error "expected a name, two sides and a step, got \"$case\"" }
    lassign $case name thermistor reference step
    set arguments [list +name_$number=$name \
        +r_ntc_$number=[format %.6f [side_ohms $thermistor]] \
        +r_ref_$number=[format %.6f [side_ohms $reference]]]
    if {[lindex $thermistor 0] eq "count"} { lappend arguments +ntc_count_$number=[lindex $thermistor 1] }
    if {[lindex $reference 0] eq "count"} { lappend arguments +ref_count_$number=[lindex $reference 1] }
    if {$step ne ""} { lappend arguments +abort_$number=$step }
    return $arguments
}

# Read the closing figures, which must come once each and whole
proc bench_figures {lines cases} {
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^(cases|failures) =(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is integer -strict $value] || $value < 0} { error "garbled line \"$line\"" }
        if {[dict exists $figures $name]} { error "$name printed twice" }
        dict set figures $name $value
    }
    foreach name {cases failures} {
        if {![dict exists $figures $name]} { error "the bench printed no $name line" }
    }
    if {[dict get $figures cases] != $cases} {
        error "the bench ran [dict get $figures cases] of $cases cases"
    }
    return $figures
}

# Known resistance pairs, the error counts, readings with EN toggled and a new
# reference resistor, and EN dropped in every step before a whole reading. The
# last toggled pair keeps the ratio of the first, so that only a reference
# count kept from the reading before would move its code.
set benchCases {
    {minus6 {celsius -6} {ohms 100e3}}
    {plus20 {celsius 20} {ohms 100e3}}
    {plus64 {celsius 64} {ohms 100e3}}
    {pair_50k_100k {ohms 50e3} {ohms 100e3}}
    {pair_100k_50k {ohms 100e3} {ohms 50e3}}
    {pair_200k_100k {ohms 200e3} {ohms 100e3}}
    {pair_100k_200k {ohms 100e3} {ohms 200e3}}
    {ntc_short {ohms 0} {ohms 100e3}}
    {ntc_count_7 {count 7} {ohms 100e3}}
    {ntc_count_8 {count 8} {ohms 100e3}}
    {ntc_count_18 {count 18} {count 256}}
    {ntc_count_65534 {count 65534} {ohms 100e3}}
    {ntc_count_65535 {count 65535} {ohms 100e3}}
    {ntc_open {ohms 1e12} {ohms 100e3}}
    {ref_count_255 {count 18} {count 255}}
    {ref_count_256 {celsius 20} {count 256}}
    {ref_count_4095 {celsius 20} {count 4095}}
    {ref_count_4096 {celsius 20} {count 4096}}
    {ref_short {celsius 20} {ohms 0}}
    {ref_open {celsius 20} {ohms 1e12}}
    {toggle_ref_100k {celsius 20} {ohms 100e3}}
    {toggle_ref_90k {celsius 20} {ohms 90e3}}
    {toggle_both_scaled {ohms 114771} {ohms 90e3}}
    {abort_sync {celsius 20} {ohms 100e3} sync}
    {abort_precharge_ref {celsius 20} {ohms 100e3} precharge_ref}
    {abort_discharge_ref {celsius 20} {ohms 100e3} discharge_ref}
    {abort_precharge_ntc {celsius 20} {ohms 100e3} precharge_ntc}
    {abort_discharge_ntc {celsius 20} {ohms 100e3} discharge_ntc}
    {abort_divide {celsius 20} {ohms 100e3} divide}
    {abort_search {celsius 20} {ohms 100e3} search}
    {abort_done {celsius 20} {ohms 100e3} done}
    {timer_20c {celsius 20} {ohms 100e3} timer}
    {timer_64c {celsius 64} {ohms 100e3} timer}
    {timer_minus_6c {celsius -6} {ohms 100e3} timer}
    {timer_enable_toggled {celsius 20} {ohms 100e3} timer_toggle}
    {timer_falls_in_reading {celsius 20} {ohms 100e3} timer_fall}
}

# Stop here when sourced by a test
if {[file normalize $::argv0] ne [file normalize [info script]]} return

cd $root
source [file join tests logic_lib.tcl]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join build bench logic]
}

# Reset test: every flop starts at X in Icarus
puts "logic: compiling the RTL and the testbench"
set bench [compile_bench $work]
puts "logic: running the reset test"
set result [run_bench $bench [reset_arguments]]
if {![dict exists $result unknown_outputs]} {
    puts stderr "logic: the reset test printed no count of unknown outputs"
    exit 1
}
set unknownOutputs [dict get $result unknown_outputs]

# Compile the logic with the model
puts "logic: compiling the logic with the front-end model"
if {[catch {all_rtl_sources} sources]} {
    puts stderr "logic: $sources"
    exit 1
}
set overrides {}
dict for {name value} $modelParameters { lappend overrides -Plogic_tb.$name=$value }
set modelBench [file join $work logic_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s logic_tb {*}$overrides -o $modelBench \
        {*}$sources model/lobtdc_frontend_model.sv bench/lobtdc_oscillator_stub.sv bench/logic_tb.sv 2>@1} message]} {
    puts stderr "logic: compiling the model bench failed: $message"
    exit 1
}

# Run every case and relay the bench's lines as they come
set arguments [list +cases=[llength $benchCases]]
set number 0
foreach case $benchCases {
    lappend arguments {*}[case_arguments [incr number] $case]
}
puts "logic: running [llength $benchCases] cases around the model"
set channel [open |[list vvp -n $modelBench {*}$arguments 2>@1] r]
set lines {}
set simulatorErrors 0
while {[gets $channel line] >= 0} {
    lappend lines $line
    if {![regexp {^(cases|failures) =} $line]} { puts "logic: $line" }
    if {[regexp {^(VVP ERROR|ERROR|FATAL)\y} $line]} { incr simulatorErrors }
}
if {[catch {close $channel} message]} {
    puts stderr "logic: the model bench stopped: $message"
    exit 1
}

# Take a simulator error as a broken run, because the check that met it did not run
if {$simulatorErrors} {
    puts stderr "logic: the simulator reported $simulatorErrors errors"
    exit 1
}
if {[catch {bench_figures $lines [llength $benchCases]} figures]} {
    puts stderr "logic: $figures"
    exit 1
}

puts "unknown_outputs = $unknownOutputs"
puts "cases = [dict get $figures cases]"
puts "failures = [dict get $figures failures]"
