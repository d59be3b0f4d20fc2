# Consecutive readings, each with its own reference

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
cd $::root

set clockNs 31.25

puts "readings: compiling the testbench"
set bench [compile_bench [file join build tests readings]]

# Lengthen the reference discharge by 20% in the second reading only, as a
# lower trip level would, and keep the thermistor at 20 C throughout
set referenceNs [expr {100e3 * 300e-12 * log(1 / 0.35) * 1e9}]
set thermistorNs [expr {127.53e3 * 300e-12 * log(1 / 0.35) * 1e9}]
set referenceTimes [list $referenceNs [expr {1.2 * $referenceNs}] $referenceNs]
set arguments {+readings=3}
foreach reading {1 2 3} time $referenceTimes {
    lappend arguments +ref_ns_$reading=$time +ntc_ns_$reading=$thermistorNs
}

puts "readings: running three readings with EN toggled between them"
set result [run_bench $bench $arguments]

set codes {}
foreach reading {1 2 3} time $referenceTimes {
    if {![dict exists $result $reading code]} {
        check readings_$reading 0 "(no result)"
        continue
    }
    set code [dict get $result $reading code]
    set referenceCount [dict get $result $reading ref_count]
    set thermistorCount [dict get $result $reading ntc_count]
    set centred [ratio_code [expr {(2.0 * $thermistorCount + 1) / (2.0 * $referenceCount + 1)}]]
    puts "readings: reading $reading: N_ref $referenceCount, N_ntc $thermistorCount, code $code"
    check readings_${reading}_own_reference {$referenceCount == int($time / $clockNs)} \
        "(N_ref $referenceCount for [expr {$time / $clockNs}] cycles)"
    check readings_${reading}_code {[dict get $result $reading valid] == 1 && $code == $centred} \
        "(code $code, counts give $centred)"
    lappend codes $code
}

# Check that the second code follows its own reference
if {[llength $codes] == 3} {
    lassign $codes first second third
    check readings_first_at_20C {$first == -20} "(code $first)"
    check readings_second_follows_reference {$second != $first} "(codes $first and $second)"
    check readings_third_repeats_first {$third == $first} "(codes $first and $third)"
}

# Check the sequence timing of every reading. EN rises while CLK is high, so
# the synchronisers take the rest of that high phase as their first edge and
# the precharge starts at the third CLK edge.
set starts [dict get $result precharge_start_edges]
set precharges [dict get $result precharge_cycles]
puts "readings: precharge starts after $starts edges, precharges $precharges cycles"
check readings_precharge_start {$starts eq {3 3 3}} "(edges $starts)"
check readings_precharge_lengths {$precharges eq {512 128 512 128 512 128}} "($precharges)"
check readings_no_overlap {[dict get $result overlaps] == 0}
check readings_code_with_valid {[dict get $result invalid_codes] == 0 && [dict get $result late_codes] == 0}
check readings_code_before_valid {[dict get $result early_codes] == 0} \
    "([dict get $result early_codes] readings changed CODE on the edge that raised VALID)"
check readings_enable_low_values {[dict get $result enable_low_errors] == 0}

finish
