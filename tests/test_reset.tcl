# Reset from unknown flops

source [file join [file dirname [info script]] lib.tcl]
cd $::root

set clockNs 31.25

# Compile the RTL and the testbench
proc compile_bench {work} {
    file mkdir $work
    set sources [lsearch -all -inline -not [lsort [glob rtl/lobtdc_*.sv]] *_cosim.sv]
    set bench [file join $work bench.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $bench {*}$sources tests/bench/lobtdc_tb.sv 2>@1
    return $bench
}

# Run the testbench and collect its figures
proc run_bench {bench arguments} {
    set output [exec vvp -n $bench {*}$arguments 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^reading (\d+) (.*)$} $line -> reading fields]} {
            foreach {key equals value} $fields { dict set result $reading $key $value }
        } elseif {[regexp {^(\w+) = (-?\d+)$} $line -> key value]} {
            dict lappend result $key $value
        }
    }
    return $result
}

# Every flop must start at X in Icarus, so no RTL file may hold an initial block
puts "reset: scanning rtl/ for initial blocks"
set initialBlocks {}
foreach path [lsort [glob rtl/*.sv]] {
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        regsub {//.*$} $line {} code
        if {[regexp {\minitial\M} $code]} { lappend initialBlocks $path:$number }
    }
    close $handle
}
check reset_no_initial_blocks {[llength $initialBlocks] == 0} "($initialBlocks)"

puts "reset: compiling the testbench"
set bench [compile_bench [file join build tests reset]]

# Abort one reading in the first precharge and one in the reference
# discharge, then take a whole reading at 20 C
set referenceNs [expr {100e3 * 300e-12 * log(1 / 0.35) * 1e9}]
set thermistorNs [expr {127.53e3 * 300e-12 * log(1 / 0.35) * 1e9}]
set arguments [list +readings=3 +abort_cycles_1=300 +abort_cycles_2=[expr {520 + 600}]]
foreach reading {1 2 3} {
    lappend arguments +ref_ns_$reading=$referenceNs +ntc_ns_$reading=$thermistorNs
}

puts "reset: running with EN from X to low, two aborted readings and a whole one"
set result [run_bench $bench $arguments]
set unknown [dict get $result unknown_outputs]
set enableLowErrors [dict get $result enable_low_errors]
puts "reset: unknown outputs $unknown, outputs off their EN-low values $enableLowErrors"

check reset_no_unknown_outputs {$unknown == 0}
check reset_enable_low_values {$enableLowErrors == 0}
check reset_aborted_in_precharge {[dict exists $result 1 aborted_at_cycle]}
check reset_aborted_in_discharge {[dict exists $result 2 aborted_at_cycle]}
check reset_whole_reading {[dict exists $result 3 code] && [dict get $result 3 valid] == 1
    && [dict get $result 3 code] == -20} "([expr {[dict exists $result 3 code] ? [dict get $result 3 code] : {none}}])"
check reset_no_overlap {[dict get $result overlaps] == 0}

finish
