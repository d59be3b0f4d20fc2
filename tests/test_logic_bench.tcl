# Logic bench arithmetic and figures

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
source [file join $::root bench logic.tcl]
cd $::root

set work [file join build tests logic_bench]
file mkdir $work

# The known answers hold for the typical model only
check logic_bench_typical_model {$modelParameters eq {VDD 1.8 K 0.35 RON 6.0 C 306e-12 T_D 5.0}} \
    "($modelParameters)"
check logic_bench_clock {$clockNs == 31.25}

# Read sides and their resistances
proc ohms_case {line} {
    lassign $line kind value ohms
    expr {[llength $line] == 3 && $kind in {celsius count ohms}
        && [string is double -strict $value] && [string is double -strict $ohms]}
}
proc read_ohms_cases {path} {
    read_case_lines $path ohms_case "expected a kind, a value and a resistance in ohms"
}

puts "logic bench: reading tests/cases/logic_bench_ohms.txt"
set cases [read_ohms_cases tests/cases/logic_bench_ohms.txt]
check_case_file_errors logic_bench_ohms $work read_ohms_cases {count 8 805.295} {count 8 ohms}

# Resistance of each side within 1 ppm or 1 mohm
foreach case $cases {
    lassign $case kind value expected
    set name logic_bench_${kind}_$value
    if {[catch {side_ohms [list $kind $value]} ohms]} {
        check $name 0 "($ohms)"
        continue
    }
    check $name {abs($ohms - $expected) <= max(1e-3, 1e-6 * $expected)} "(got $ohms, wanted $expected)"
}

# Land the model's discharge half a cycle after each count's edge
dict with modelParameters {
    foreach count {0 7 8 256 4095 4096 65534} {
        set ns [expr {([count_ohms $count] + $RON) * $C * log(1.0 / $K) * 1e9 + $T_D}]
        check logic_bench_mid_cycle_$count {abs($ns / $clockNs - $count - 0.5) < 1e-9} \
            "([expr {$ns / $clockNs}] cycles)"
    }
}

# Reject garbled sides and cases
check_error logic_bench_count_negative {count_ohms -1} {*count from 0 to 65535*}
check_error logic_bench_count_beyond {count_ohms 65536} {*count from 0 to 65535*}
check_error logic_bench_count_fraction {count_ohms 8.5} {*count from 0 to 65535*}
check_error logic_bench_count_empty {count_ohms ""} {*count from 0 to 65535*}
check_error logic_bench_celsius_garbled {thermistor_ohms 20C} {*temperature in C*}
check_error logic_bench_celsius_below_zero_kelvin {thermistor_ohms -300} {*temperature in C*}
check_error logic_bench_ohms_negative {side_ohms {ohms -5}} {*resistance in ohms*}
check_error logic_bench_side_missing_value {side_ohms {ohms}} {*a kind and a value*}
check_error logic_bench_side_unknown {side_ohms {kohms 100}} {*unknown kind*}
check_error logic_bench_case_short {case_arguments 1 {plus20 {celsius 20}}} {*two sides*}

# Pass targets and the abort step along with the resistances
set arguments [case_arguments 3 {abort_divide {count 8} {ohms 100e3} divide}]
check logic_bench_case_arguments {$arguments eq
    {+name_3=abort_divide +r_ntc_3=805.295234 +r_ref_3=100000.000000 +ntc_count_3=8 +abort_3=divide}} \
    "($arguments)"
set arguments [case_arguments 4 {pair {celsius 20} {count 256}}]
check logic_bench_case_reference_target {[lsearch -inline $arguments +ref_count_4=*] eq "+ref_count_4=256"
    && [lsearch $arguments +ntc_count_4=*] < 0 && [lsearch $arguments +abort_4=*] < 0} "($arguments)"

# Every case of the bench must be readable
set number 0
set readable 1
foreach case $benchCases {
    if {[catch {case_arguments [incr number] $case} message]} {
        set readable 0
        puts "logic bench: case $number: $message"
    }
}
check logic_bench_cases_readable {$readable && $number > 0}

# Read the closing figures of a whole run, and reject a cut or garbled one
proc read_lines {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}
set lines [read_lines tests/cases/logic_bench_whole.txt]
check logic_bench_figures {[bench_figures $lines 2] eq {cases 2 failures 1}}
check_error logic_bench_figures_cut {bench_figures [read_lines tests/cases/logic_bench_cut.txt] 2} \
    {*no cases line*}
check_error logic_bench_figures_missing {bench_figures [lrange $lines 0 end-1] 2} {*no failures line*}
check_error logic_bench_figures_garbled {bench_figures [lreplace $lines end end "failures = many"] 2} \
    {*garbled*}
check_error logic_bench_figures_twice {bench_figures [linsert $lines end "failures = 0"] 2} {*twice*}
check_error logic_bench_figures_short_run {bench_figures $lines 3} {*ran 2 of 3 cases*}
check_error logic_bench_file_missing {read_lines [file join $work missing.txt]} {*no such file*}

finish
