# Logic bench for sign-off

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join tests logic_lib.tcl]

# Reset test: every flop starts at X in Icarus
puts "logic: compiling the RTL and the testbench"
set bench [compile_bench [file join build bench logic]]
puts "logic: running the reset test"
set result [run_bench $bench [reset_arguments]]
if {![dict exists $result unknown_outputs]} {
    puts stderr "logic: the reset test printed no count of unknown outputs"
    exit 1
}
puts "unknown_outputs = [dict get $result unknown_outputs]"
