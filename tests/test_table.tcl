# Threshold table generator

source [file join [file dirname [info script]] lib.tcl]
cd $::root

set work [file join build tests table]
file mkdir $work

# Run the generator into a file of the work folder
proc generate {name args} {
    set path [file join $::work $name.sv]
    file delete $path
    exec tclsh tools/table.tcl {*}$args -output $path
    return $path
}

# Read the fraction bits and thresholds of a generated table
proc read_table {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {parameter int FRACTION_BITS = (\d+)} $text -> fraction]} {
        error "$path: no FRACTION_BITS"
    }
    set thresholds [lrepeat 256 0]
    set entries 0
    foreach {line index value} [regexp -all -inline {8'd(\d+):\s+threshold = \d+'d(\d+);} $text] {
        lset thresholds $index $value
        incr entries
    }
    if {$entries != 254} { error "$path: $entries thresholds instead of 254" }
    return [list $fraction $thresholds]
}

# Search the table as the sequencer does, for a resistance ratio
proc table_code {table ratio} {
    lassign $table fraction thresholds
    set quotient [expr {int(floor($ratio * (1 << $fraction)))}]
    set index 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set trial [expr {$index | (1 << $bit)}]
        if {$quotient < [lindex $thresholds $trial]} { set index $trial }
    }
    expr {$index - 127}
}

puts "table: generating the default table"
set table [read_table [generate default]]

# Check known pairs: R25 100 kOhm and B 4250 K give 127.5 kOhm at 20 C,
# 19.2 kOhm at 64 C and 523 kOhm at -6 C
foreach {name thermistor reference wanted} {
    20C 127.5e3 100e3 -20
    64C 19.2e3 100e3 68
    minus6C 523e3 100e3 -72
    25C 100e3 100e3 -10
} {
    set code [table_code $table [expr {$thermistor / $reference}]]
    set swapped [table_code $table [expr {$reference / $thermistor}]]
    set doubled [table_code $table [expr {2.0 * $thermistor / $reference}]]
    set halved [table_code $table [expr {0.5 * $thermistor / $reference}]]
    puts "table: $thermistor against $reference ohm: code $code (swapped $swapped, x2 $doubled, /2 $halved)"
    check table_$name {$code == $wanted} "(code $code, wanted $wanted)"
    if {$thermistor != $reference} {
        check table_${name}_swapped_differs {abs($swapped - $wanted) > 1} "(code $swapped)"
    }
    check table_${name}_factor_two_differs {abs($doubled - $wanted) > 1 && abs($halved - $wanted) > 1} \
        "(codes $doubled and $halved)"
}

# Check that the reference, beta and fraction options are used
set table50k [read_table [generate reference_50k -rref 50e3]]
check table_reference_option {[table_code $table50k [expr {127.5e3 / 50e3}]] == -20}
set table3950 [read_table [generate beta_3950 -beta 3950]]
check table_beta_option {[table_code $table3950 [expr {125.36e3 / 100e3}]] == -20}
set table16 [read_table [generate fraction_16 -fraction 16]]
check table_fraction_option {[lindex $table16 0] == 16 && [table_code $table16 1.275] == -20}

# Check the code at the ends of the table
check table_clamp_hot {[table_code $table 0.01] == 127}
check table_clamp_cold {[table_code $table 200.0] == -127}

# Compare the committed table with a fresh one
set handle [open [file join $work default.sv]]
set fresh [read $handle]
close $handle
set handle [open rtl/lobtdc_table.sv]
set committed [read $handle]
close $handle
check table_committed_is_fresh {$committed eq $fresh} "(run make table)"

# Reject bad options with a clear message
check_error table_rejects_text { generate bad -r25 abc } {*-r25 must be a number*}
check_error table_rejects_zero { generate bad -rref 0 } {*-rref must be positive*}
check_error table_rejects_negative { generate bad -beta -4250 } {*-beta must be positive*}
check_error table_rejects_infinite { generate bad -r25 inf } {*-r25 must be positive*}
check_error table_rejects_fraction { generate bad -fraction 11 } {*-fraction must be an integer*}
check_error table_rejects_fraction_text { generate bad -fraction 14.5 } {*-fraction must be an integer*}
check_error table_rejects_missing_value { generate bad -r25 } {*missing value*}
check_error table_rejects_unknown_option { generate bad -resistance 1 } {*unknown option*}
check_error table_rejects_range { generate bad -r25 1e9 } {*outside the 22-bit quotient*}
check_error table_rejects_bad_output { exec tclsh tools/table.tcl -output [file join $work missing dir.sv] } {*cannot write*}
check table_bad_output_not_written {![file exists [file join $work bad.sv]]}

finish
