# Count path against known discharges

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
cd $::root

set clockNs 31.25
set capacitance 300e-12
set referenceOhm 100e3

# Thermistor resistance at a temperature in C
proc thermistor {celsius} {
    expr {100e3 * exp(4250.0 * (1.0 / ($celsius + 273.15) - 1.0 / 298.15))}
}

# Discharge time in ns through a resistor to the trip level
proc discharge_ns {ohm fraction} {
    expr {$ohm * $::capacitance * log(1.0 / $fraction) * 1e9}
}

# Count expected for a time, or both neighbours when it meets an edge
proc counts_for {ns} {
    set cycles [expr {$ns / $::clockNs}]
    set whole [expr {int(floor($cycles))}]
    set fraction [expr {$cycles - $whole}]
    if {$fraction < 0.001} { return [list [expr {$whole - 1}] $whole] }
    if {$fraction > 0.999} { return [list $whole [expr {$whole + 1}]] }
    return [list $whole]
}

# Read temperature and trip-level pairs
proc count_case {line} {
    expr {[llength $line] == 2 && [string is double -strict [lindex $line 0]]
        && [string is double -strict [lindex $line 1]]
        && [lindex $line 1] > 0 && [lindex $line 1] < 1}
}
proc read_cases {path} {
    read_case_lines $path count_case "expected a temperature and a fraction between 0 and 1"
}

puts "count: reading tests/cases/logic_count.txt"
set cases [read_cases tests/cases/logic_count.txt]

# Reject a missing or garbled case file
set work [file join build tests count]
check_case_file_errors count $work read_cases {20 0.35} {twenty 0.35}

puts "count: compiling the testbench"
set bench [compile_bench $work]

# Reject a missing or garbled discharge time
check_error count_bench_missing_time { run_bench $bench {+ref_ns_1=31000} } {*missing +ntc_ns_1*}
check_error count_bench_garbled_time { run_bench $bench {+ref_ns_1=31000 +ntc_ns_1=abc} } {*positive time*}

# Build one reading per case, then the swapped pairs
set arguments {}
set readings {}
set reading 0
foreach case $cases {
    lassign $case celsius fraction
    set referenceNs [discharge_ns $referenceOhm $fraction]
    set thermistorNs [discharge_ns [thermistor $celsius] $fraction]
    incr reading
    lappend arguments +ref_ns_$reading=$referenceNs +ntc_ns_$reading=$thermistorNs
    lappend readings [list $reading $celsius $fraction $referenceNs $thermistorNs normal]
}
foreach celsius {-6 20 64} {
    set referenceNs [discharge_ns $referenceOhm 0.35]
    set thermistorNs [discharge_ns [thermistor $celsius] 0.35]
    incr reading
    lappend arguments +ref_ns_$reading=$thermistorNs +ntc_ns_$reading=$referenceNs
    lappend readings [list $reading $celsius 0.35 $thermistorNs $referenceNs swapped]
}
lappend arguments +readings=$reading

puts "count: running $reading readings"
set result [run_bench $bench $arguments]

foreach entry $readings {
    lassign $entry reading celsius fraction referenceNs thermistorNs order
    set name [format "count_%s_%gC_k%g" $order $celsius $fraction]
    if {![dict exists $result $reading code]} {
        check $name 0 "(no result)"
        continue
    }
    set code [dict get $result $reading code]
    set valid [dict get $result $reading valid]
    set referenceCount [dict get $result $reading ref_count]
    set thermistorCount [dict get $result $reading ntc_count]
    set wanted [expr {round(2.0 * $celsius - 60.0)}]
    puts [format "count: %s, %g C, k %g: N_ref %d, N_ntc %d, code %d, wanted %d" \
        $order $celsius $fraction $referenceCount $thermistorCount $code $wanted]
    if {$order eq "normal"} {
        check ${name}_ref_count {$referenceCount in [counts_for $referenceNs]} \
            "(N_ref $referenceCount for [expr {$referenceNs / $clockNs}] cycles)"
        check ${name}_ntc_count {$thermistorCount in [counts_for $thermistorNs]} \
            "(N_ntc $thermistorCount for [expr {$thermistorNs / $clockNs}] cycles)"
        set centred [ratio_code [expr {(2.0 * $thermistorCount + 1) / (2.0 * $referenceCount + 1)}]]
        check ${name}_code {$valid == 1 && abs($code - $wanted) <= 1} "(code $code, wanted $wanted)"
        check ${name}_centred {$code == $centred} "(code $code, centred counts give $centred)"
    } else {
        check ${name}_differs {$valid == 1 && abs($code - $wanted) > 1} "(code $code, true code $wanted)"
    }
}

# Check the sequence seen by the testbench
check count_no_overlap {[dict get $result overlaps] == 0}
check count_no_timeout {[dict get $result timeouts] == 0}
check count_code_with_valid {[dict get $result invalid_codes] == 0 && [dict get $result late_codes] == 0}

finish
