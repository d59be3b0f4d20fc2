# Failed readings at the count limits

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
cd $::root

set clockNs 31.25
set openNs 3e6

# Read count pairs and their expected results
proc error_case {line} {
    lassign $line thermistor reference expected
    expr {[llength $line] == 3
        && ([string is integer -strict $thermistor] || $thermistor eq "open")
        && [string is integer -strict $reference]
        && ([string is integer -strict $expected] || $expected eq "error")}
}
proc read_cases {path} {
    read_case_lines $path error_case \
        "expected a thermistor count or open, a reference count, and a code or error"
}

# Time that gives a count exactly, half a cycle clear of the edges
proc count_ns {count} {
    if {$count eq "open"} { return $::openNs }
    expr {($count + 0.5) * $::clockNs}
}

puts "errors: reading tests/cases/logic_errors.txt"
set cases [read_cases tests/cases/logic_errors.txt]

# Reject a missing or garbled case file
set work [file join build tests errors]
check_case_file_errors errors $work read_cases {8 1000 127} {8 1000 fine}

puts "errors: compiling the testbench"
set bench [compile_bench $work]

# Take every case as one reading of its own
set arguments {}
set reading 0
foreach case $cases {
    lassign $case thermistor reference expected
    incr reading
    lappend arguments +ref_ns_$reading=[count_ns $reference] +ntc_ns_$reading=[count_ns $thermistor]
}
lappend arguments +readings=$reading

puts "errors: running $reading readings"
set result [run_bench $bench $arguments]

set reading 0
foreach case $cases {
    lassign $case thermistor reference expected
    incr reading
    set name errors_ntc_${thermistor}_ref_${reference}
    if {![dict exists $result $reading code]} {
        check $name 0 "(no result)"
        continue
    }
    set hex [dict get $result $reading code_hex]
    set code [dict get $result $reading code]
    set valid [dict get $result $reading valid]
    set thermistorCount [dict get $result $reading ntc_count]
    set referenceError [dict get $result $reading ref_error]
    puts "errors: N_ntc $thermistor, N_ref $reference: CODE 0x$hex ($code), VALID $valid, counted N_ntc $thermistorCount"

    # Check the counts themselves; the stored reference keeps 12 bits and a range flag
    if {$thermistor eq "open"} {
        check ${name}_saturates {$thermistorCount == 65535}
    } else {
        check ${name}_ntc_count {$thermistorCount == $thermistor} "(counted $thermistorCount)"
    }
    set referenceCount [dict get $result $reading ref_count]
    check ${name}_ref_count {$referenceCount == ($reference & 4095)} "(stored $referenceCount)"
    check ${name}_ref_range {$referenceError == ($reference < 256 || $reference > 4095)}

    if {$expected eq "error"} {
        check $name {$valid == 1 && $hex eq "80"} "(CODE 0x$hex, VALID $valid)"
    } else {
        check $name {$valid == 1 && $code == $expected} "(CODE $code, wanted $expected)"
    }
}

check errors_no_timeout {[dict get $result timeouts] == 0}
check errors_code_with_valid {[dict get $result invalid_codes] == 0 && [dict get $result late_codes] == 0}

finish
