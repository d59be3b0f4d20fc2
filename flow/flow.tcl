# lobtdc routed logic

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join flow flow_lib.tcl]

set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set expectedCode -20

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Run a command into a log, failing with the log's tail
proc run_logged {label log args} {
    puts "flow: $label"
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set handle [open $log]
            set lines [split [read $handle] \n]
            close $handle
            puts stderr [join [lrange $lines end-30 end] \n]
        }
        fail "$label failed ($message), see $log"
    }
}

# Read figures from a report, failing on a parse error
proc parsed {label script} {
    if {[catch {uplevel 1 $script} value]} {
        fail "$label: $value"
    }
    return $value
}

# Check the tools and the kit
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)] || ![file isdirectory $::env($variable)]} {
        fail "$variable does not name a folder"
    }
}
foreach tool {make yosys openroad iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Take the core count from nproc, which follows taskset and OMP_NUM_THREADS
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    fail "nproc gave no core count: $cores"
}

# Take the logic's source list from the build
if {[catch {exec make -s --no-print-directory logic_sources} sources]} {
    fail "make logic_sources failed: $sources"
}
set sources [string trim $sources]
if {![llength $sources]} {
    fail "make logic_sources lists no RTL"
}
set ::env(LOBTDC_ROOT) $root
set ::env(LOGIC_RTL) $sources

# Start from an empty work folder
file delete -force $work
file mkdir $work
set orfs [list make -f [file join $::env(FLOW_HOME) Makefile] --no-print-directory \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores]

# Ask the flow for its folders and corners
if {[catch {exec {*}$orfs print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-CORNERS \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES print-LIB_FILES} printed]} {
    fail "the flow's variables could not be read: $printed"
}
set variables [dict create]
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set variables $name [string trim $value]
    }
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR CORNERS SLOW_LIB_FILES FAST_LIB_FILES LIB_FILES} {
    if {![dict exists $variables $name] || [dict get $variables $name] eq ""} {
        fail "the flow did not print $name"
    }
    set ::env($name) [dict get $variables $name]
}
foreach library [concat $::env(SLOW_LIB_FILES) $::env(FAST_LIB_FILES) $::env(LIB_FILES)] {
    if {![file isfile $library]} {
        fail "Liberty file $library is missing"
    }
}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set logs $::env(LOG_DIR)

# Run the stock flow from RTL to the routed and extracted layout
set start [clock seconds]
run_logged "running the OpenROAD flow on $cores cores" [file join $work orfs.log] \
    {*}$orfs finish
set elapsed [expr {[clock seconds] - $start}]
puts "flow: the OpenROAD flow took $elapsed s"
foreach file {6_final.odb 6_final.v 6_final.spef} {
    if {![file isfile [file join $results $file]]} {
        fail "the flow wrote no $file"
    }
}

# Count routing and antenna violations
set routeLog [parsed "routing log" {read_report [file join $logs 5_2_route.log]}]
set drcReport [parsed "DRC report" {read_report [file join $reports 5_route_drc.rpt]}]
set routing [parsed "routing violations" {route_violations $routeLog $drcReport}]
set antennas [parsed "antenna violations" {antenna_violations $routeLog}]
puts "flow: $routing routing and $antennas antenna violations"

# Count the routed cells and flops
set netlist [parsed "routed netlist" {read_report [file join $results 6_final.v]}]
lassign [parsed "routed netlist" {cell_counts $netlist}] cells flops
puts "flow: $cells cells, $flops of them flops, in the routed netlist"

# Time both corners on the routed layout
set ::env(LOBTDC_SDC_FILE) $sdc
set timingLog [file join $work timing.log]
run_logged "timing the routed layout at corners $::env(CORNERS)" $timingLog \
    openroad -no_init -no_splash -exit [file join $root flow timing.tcl]
set timingText [parsed "timing report" {read_report $timingLog}]
set slacks [parsed "slack report" {worst_slacks $timingText $::env(CORNERS)}]
set problems [parsed "setup check" {setup_problems [report_section $timingText check]}]
parsed "multicycle paths" {object_counts [report_section $timingText multicycle] \
    {divide_launch divide_capture search_launch search_capture}}
foreach problem $problems {
    puts "flow: the constraints leave $problem"
}
if {[llength $problems]} {
    fail "the setup check found [llength $problems] kinds of unconstrained or unclocked pins"
}
puts "flow: the setup check finds no unconstrained endpoint"

# Simulate one conversion on the routed netlist
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set simulation [file join $work energy_sim]
set vcd [file join $work energy.vcd]
run_logged "compiling the routed netlist with the kit's cell models" [file join $work energy_compile.log] \
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $simulation -s lobtdc_energy_tb \
    [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
    [file join $results 6_final.v] [file join $root model lobtdc_frontend_model.sv] \
    [file join $root flow energy_tb.sv]
set runLog [file join $work energy_run.log]
run_logged "running one conversion at 20 C" $runLog vvp -n $simulation +vcd=$vcd
set runText [parsed "gate-level run" {read_report $runLog}]
set run [figures $runText]
if {![dict exists $run code]} {
    fail "the gate-level run printed no code"
}
if {abs([dict get $run code] - $expectedCode) > 1} {
    fail "the gate-level run read code [dict get $run code], not $expectedCode"
}
puts "flow: the routed netlist reads code [dict get $run code] at 20 C"

# Hold EN high after VALID in a second run, which writes no VCD
set holdLog [file join $work energy_hold.log]
run_logged "holding EN high for 64 cycles after VALID" $holdLog vvp -n $simulation +hold_cycles=64
set hold [figures [parsed "gate-level hold run" {read_report $holdLog}]]
if {![dict exists $hold clock_edges_after_valid]} {
    fail "the gate-level hold run printed no count of clock edges"
}
if {[dict get $hold clock_edges_after_valid] != 0} {
    fail "the routed netlist's flops saw [dict get $hold clock_edges_after_valid] clock edges while VALID was high"
}
puts "flow: no flop of the routed netlist sees a clock edge while VALID is high"

# Read the conversion's activity into the typical corner's power
set typical [lsearch -inline -glob $::env(LIB_FILES) *tt_025C_1v80.lib]
if {$typical eq ""} {
    fail "the flow's Liberty list holds no tt_025C_1v80 view"
}
set ::env(LOBTDC_TYPICAL_LIB) $typical
set ::env(LOBTDC_VCD) $vcd
set powerLog [file join $work power.log]
run_logged "reading the conversion's activity into OpenSTA" $powerLog \
    openroad -no_init -no_splash -exit [file join $root flow power.tcl]
set powerText [parsed "power report" {read_report $powerLog}]
set power [parsed "power report" {total_power [report_section $powerText power]}]
set annotated [parsed "activity report" {annotated_share [report_section $powerText activity]}]
set energy [parsed "conversion energy" {conversion_energy $power $runText}]
if {$annotated < 95.0} {
    fail "the VCD annotated only [format %.2f $annotated]% of the pins"
}

# Split the energy into register groups
set instancePowers [parsed "instance power report" {instance_powers [report_section $powerText instances]}]
set loads [parsed "load report" {instance_loads [report_section $powerText loads]}]
set groups [parsed "group powers" {group_powers $instancePowers $loads}]
set groupTotal [tcl::mathop::+ {*}[dict values $groups]]
if {abs($groupTotal - $power) > 0.01 * $power} {
    fail "the instances add up to $groupTotal W against the total of $power W"
}

# Compare the routed TRIG net with the load that the benches put on TRIG
set trigger [parsed "TRIG net report" {net_load [report_section $powerText trigger] TRIG}]
if {[dict get $trigger loads] ne {sync.trigger_buffer/A} || [dict get $trigger driver] ne "TRIG"} {
    fail "TRIG drives [dict get $trigger loads], not the fixed buffer sync.trigger_buffer alone"
}
set decks {}
foreach deck {bench/ratio.sp bench/conv.sp} {
    lappend decks [parsed "bench deck" {read_report [file join $root $deck]}]
}
set kitSpice [parsed "kit netlist" {read_report [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]}]
set benchLoad [parsed "bench load on TRIG" {trigger_bench_load $decks $kitSpice [read_report $typical]}]
puts [format "flow: routed TRIG net %.2f fF (%.2f fF of wire), benches' load on TRIG %.2f fF" \
    [dict get $trigger total] [dict get $trigger wire] $benchLoad]
if {$benchLoad < [dict get $trigger total]} {
    fail "the benches load TRIG with less than the routed TRIG net"
}

# Print the figures, every check having passed
puts "violations = [expr {$routing + $antennas}]"
puts "setup_slack_ns = [format %.4f [dict get $slacks setup]]"
puts "hold_slack_ns = [format %.4f [dict get $slacks hold]]"
puts "logic_energy_nj = [format %.3f $energy]"
dict for {group groupPower} $groups {
    puts "logic_energy_${group}_nj = [format %.3f [expr {$energy * $groupPower / $groupTotal}]]"
}
puts "annotated_pct = [format %.2f $annotated]"
puts "trig_net_ff = [format %.3f [dict get $trigger total]]"
puts "trig_bench_load_ff = [format %.3f $benchLoad]"
