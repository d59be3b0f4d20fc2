# lobtdc model bench

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join bench model_lib.tcl]

# Stop the bench with a reason
proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read the corner that signoff runs
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set corner $::env(SIGNOFF_CORNER)
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} { fail "SIGNOFF_VDD is not a number: $vdd" }
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} { fail "cannot read $path" }
}
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file readable $kitCells]} { fail "cannot read the kit's cell netlist $kitCells" }
set kitText [read_text $kitCells]
puts "model: corner $corner, VDDA $vdd V, in $dir"

# Run ngspice on one thread with the settings of signoff's own runs
write_text [file join $dir .spiceinit] [join {
    "set num_threads=1"
    "set ng_nomodcheck"
    "set norefvalue"
    "set numdgt=10"
    "set ngbehavior=hsa"
} \n]\n

# Copy the kit cells that a deck names
proc kit_subckts {body} {
    set cells {}
    foreach name [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $body]] {
        set start [string first ".subckt $name " $::kitText]
        if {$start < 0} { fail "the kit has no cell $name" }
        set end [string first ".ends" $::kitText $start]
        if {$end < 0} { fail "the kit's cell $name has no .ends" }
        append cells [string range $::kitText $start [expr {$end + 4}]] \n
    }
    return $cells
}

# Run one deck on the corner's models and the extracted cells, and read its figures
proc run_deck {name title body names {extra ""}} {
    set body [string map [list {$ROOT} $::root] $body]
    write_text [file join $::dir $name.kit.spice] [kit_subckts $body]$extra
    set deck "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include $name.kit.spice\n$body"
    write_text [file join $::dir $name.sp] $deck
    puts "model: running the $name deck"
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    set log [read_text [file join $::dir $name.log]]
    if {$status} { fail "$name deck: ngspice failed ($message), see $name.log" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|failed} $line]} { fail "$name deck: $line" }
    }
    if {[catch {require_figures [parse_figures $log] $names "$name deck"} values]} { fail $values }
    puts [format "model: %s deck done in %.0f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $values
}

# Strip a deck's title line, which the run's own title replaces
proc deck_body {path} {
    set text [read_text $path]
    string range $text [expr {[string first \n $text] + 1}] end
}

cd $dir
set benchStart [clock milliseconds]

# Trigger deck: level and delay at the reference slope
lassign [run_deck trigger "lobtdc model bench: trigger deck at $corner" [deck_body [file join $root bench schmitt.sp]] \
    {vl_ratio delay_ns slope_ref_v_per_us slope_fast_v_per_us}] vlRatio delayNs slopeRef slopeFast
if {[catch {
    lassign [trigger_split $vlRatio $delayNs [expr {$slopeRef * 1e6}] [expr {$slopeFast * 1e6}] $vdd] k triggerNs
} message]} { fail "trigger deck: $message" }

# Pull-down deck: reference switch on-resistance
lassign [run_deck pulldown "lobtdc model bench: pull-down deck at $corner" [deck_body [file join $root bench pulldown.sp]] \
    {ron_ref_ohm}] ron

# Gather the MIM units of the extracted array, without its wiring
set units {}
set inArray 0
foreach line [split [read_text $::env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+lobtdc_cap\s} $line]} {
        set inArray 1
    } elseif {$inArray && [regexp -nocase {^\s*\.ends} $line]} {
        set inArray 0
    } elseif {$inArray && [regexp -nocase {^\s*x\S*\s+sense\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s} $line]} {
        lappend units $line
    }
}
if {![llength $units]} { fail "the netlist's lobtdc_cap holds no cap_mim_m3_1 unit from SENSE to VSS" }
set unitCell ".subckt model_mim_units SENSE VSS\n[join $units \n]\n.ends model_mim_units\n"
puts "model: [llength $units] MIM units in the extracted array"

# Charge ramps: loaded SENSE node, the array cell and its MIM units alone
set chargeBody [deck_body [file join $root bench model_charge.sp]]
set pattern ".param kl=0.35\n"
if {[string first $pattern $chargeBody] < 0} { fail "bench/model_charge.sp has no line '.param kl=0.35'" }
set chargeBody [string map [list $pattern [format ".param kl=%.9f\n" $k]] $chargeBody]
lassign [run_deck charge "lobtdc model bench: charge ramps at $corner" $chargeBody \
    {sense_charge_down sense_time_down sense_charge_up sense_time_up
     array_charge_down array_time_down array_charge_up array_time_up
     mim_charge_down mim_time_down mim_charge_up mim_time_up window} $unitCell] \
    senseDown senseTimeDown senseUp senseTimeUp arrayDown arrayTimeDown arrayUp arrayTimeUp \
    mimDown mimTimeDown mimUp mimTimeUp window
if {[catch {
    lassign [ramp_capacitance $senseDown $senseTimeDown $senseUp $senseTimeUp $window] capacitance leakage
    lassign [ramp_capacitance $arrayDown $arrayTimeDown $arrayUp $arrayTimeUp $window] arrayCapacitance
    lassign [ramp_capacitance $mimDown $mimTimeDown $mimUp $mimTimeUp $window] mimCapacitance
} message]} { fail "charge deck: $message" }

# Transistor reference discharge: the ratio deck's circuit, reference part only
set ratioText [deck_body [file join $root bench ratio.sp]]
set controlAt [string first "\n.control" $ratioText]
if {$controlAt < 0} { fail "bench/ratio.sp has no .control block" }
set referenceBody "[string range $ratioText 0 $controlAt][read_text [file join $root bench model_reference.inc]].end\n"
lassign [run_deck reference "lobtdc model bench: reference discharge at $corner" $referenceBody \
    {reference_time_us driver_delay_ns precharge_ratio}] referenceUs driverNs prechargeRatio

# Model reference time against the transistors'
# The driver delay is in the transistor time, which starts at the driver's input.
set delayNs [expr {$triggerNs + $driverNs}]
if {[catch {deck_param $ratioText rref} referenceOhm]} { fail "bench/ratio.sp: $referenceOhm" }
set modelUs [expr {[model_reference_time $referenceOhm $ron $capacitance $k $delayNs] * 1e6}]
set timeError [time_error_pct $modelUs $referenceUs]

# Transfer sweep of the real RTL around the model
set first -6.0
set step 0.05
set count [expr {round((64.0 - $first) / $step) + 1}]
set parameters [list $vdd $k $ron $capacitance $delayNs]
set overrides {}
foreach name {VDD K RON C T_D} value $parameters {
    lappend overrides [format "-Pmodel_tb.%s=%.9g" $name $value]
}
set sources [lsearch -all -inline -not [lsort [glob [file join $root rtl lobtdc_*.sv]]] *_cosim.sv]
lappend sources [file join $root model lobtdc_frontend_model.sv] [file join $root bench model_tb.sv]
puts "model: compiling the RTL and the model sweep"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale {*}$overrides -o model_tb.vvp {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
puts "model: sweeping the thermistor over $count readings"
set sweepStart [clock milliseconds]
if {[catch {exec vvp -n model_tb.vvp +first=$first +step=$step +count=$count > sweep.log 2>@1} message]} {
    fail "the sweep failed: $message, see sweep.log"
}
set sweepLog [read_text sweep.log]
if {![regexp -line {^parameters (.*)$} $sweepLog -> echoed] || [llength $echoed] != 5} {
    fail "the sweep printed no model parameters"
}
foreach name {VDD K RON C T_D} value $parameters seen $echoed {
    if {abs($seen - $value) > 1e-6 * abs($value)} { fail "the model ran with $name = $seen, not $value" }
}
if {[catch {
    set rows [parse_sweep $sweepLog $count]
    set summary [sweep_summary $rows]
} message]} { fail "sweep: $message" }
write_sweep_csv transfer.csv $rows
puts [format "model: sweep done in %.0f s" [expr {([clock milliseconds] - $sweepStart) / 1000.0}]]
puts [format "model: bench done in %.0f s" [expr {([clock milliseconds] - $benchStart) / 1000.0}]]

# Figures; the row judges the reference time error's magnitude, and the signed one is printed beside it
puts [format "k = %.7f" $k]
puts [format "ron_ohm = %.4f" $ron]
puts [format "c_pf = %.4f" [expr {$capacitance * 1e12}]]
puts [format "c_array_cell_pf = %.4f" [expr {$arrayCapacitance * 1e12}]]
puts [format "c_mim_pf = %.4f" [expr {$mimCapacitance * 1e12}]]
puts [format "c_over_mim = %.5f" [expr {$capacitance / $mimCapacitance}]]
puts [format "sense_leakage_na = %.3f" [expr {$leakage * 1e9}]]
puts [format "t_d_ns = %.4f" $delayNs]
puts [format "driver_delay_ns = %.4f" $driverNs]
puts [format "precharge_ratio = %.7f" $prechargeRatio]
puts [format "ref_time_model_us = %.5f" $modelUs]
puts [format "ref_time_transistors_us = %.5f" $referenceUs]
puts [format "ref_time_error_signed_pct = %.4f" $timeError]
puts [format "ref_time_error_pct = %.4f" [expr {abs($timeError)}]]
puts [format "transfer_error_c = %.4f" [dict get $summary worst]]
puts [format "transfer_offset_c = %.4f" [dict get $summary offset]]
puts [format "transfer_error_offset_fitted_c = %.4f" [dict get $summary fitted]]
