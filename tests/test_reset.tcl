# Reset from unknown flops

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] logic_lib.tcl]
cd $::root

set clockNs 31.25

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

# The testbench watches these flop clocks, so a new one must be added there
puts "reset: listing the flop clocks in rtl/"
set watchedClocks {
    lobtdc_counter high_clock lobtdc_counter low_clock lobtdc_counter middle_clock
    lobtdc_counter reference_clock lobtdc_divider clock lobtdc_divider step_clock
    lobtdc_divider triple_clock lobtdc_sequencer code_clock
    lobtdc_sequencer search_clock lobtdc_sequencer state_clock lobtdc_sync clock
}
set flopClocks {}
foreach path [lsort [glob rtl/*.sv]] {
    # The always-on macro's clocks are watched by the timer testbench
    if {[file tail $path] eq "lobtdc_timer.sv"} continue
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp {\mmodule\s+(\w+)} $text -> module
    foreach {match clock} [regexp -all -inline {always_ff\s*@\s*\(\s*posedge\s+(\w+)} $text] {
        lappend flopClocks [list $module $clock]
    }
}
set flopClocks [join [lsort -unique $flopClocks]]
check reset_every_flop_clock_watched {$flopClocks eq [lrange $watchedClocks 0 end]} "($flopClocks)"

puts "reset: compiling the testbench"
set bench [compile_bench [file join build tests reset]]

puts "reset: running with EN from X to low, two aborted readings and a whole one"
set result [run_bench $bench [reset_arguments]]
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
set lateEdges [dict get $result clock_edges_after_valid]
puts "reset: flop clock edges while VALID was high $lateEdges"
check reset_clocks_stop_after_valid {$lateEdges == 0} "($lateEdges edges)"

# Raise and drop EN at 32 phases of CLK; the gated clock must never give a runt pulse
puts "reset: raising and dropping EN at 32 phases of CLK"
set result [run_bench $bench [concat [reset_arguments] +enable_phase_steps=32]]
set short [dict get $result short_clock_pulses]
puts "reset: short gated clock pulses $short, outputs off their EN-low values [dict get $result enable_low_errors]"
check reset_phase_sweep_ran {[dict get $result enable_phase_steps] == 32}
check reset_clock_gate_clean {$short == 0} "($short short pulses)"
check reset_phase_sweep_enable_low {[dict get $result enable_low_errors] == 0}
check reset_phase_sweep_whole_reading {[dict exists $result 3 code] && [dict get $result 3 code] == -20}

finish
