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

# Run one deck on the corner's models and the netlist, and read its figures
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

# Strip a deck's title line, which the run's own title replaces, and its copy
# of the front end where the netlist holds the front end itself
proc deck_body {path} {
    set text [read_text $path]
    set text [string range $text [expr {[string first \n $text] + 1}] end]
    if {$::netlistHasFrontend} {
        set line ".include \$ROOT/spice/lobtdc_frontend.spice\n"
        if {[string first $line $text] < 0} { fail "$path does not include the front end as '[string trim $line]'" }
        set text [string map [list $line ""] $text]
    }
    if {$::frontendFlat} {
        set text [flat_probes [inline_includes $text]]
    }
    return $text
}

# Copy the bench's own include files into a deck, so that their probes can be renamed too
proc inline_includes {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include \$ROOT/(bench/\S+)$} $line -> path]} {
            set path [file join $::root $path]
            if {![file readable $path]} { fail "cannot read $path" }
            lappend lines [string trimright [read_text $path] \n]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

# Read the cells that signoff supplies, with the front end's own netlist where they are its leaves
if {[catch {spice_subckts [read_text $::env(SIGNOFF_NETLIST)]} cells]} { fail "SIGNOFF_NETLIST: $cells" }
set netlistHasFrontend [dict exists $cells lobtdc_frontend]
if {!$netlistHasFrontend} {
    if {[catch {spice_subckts [read_text [file join $root spice lobtdc_frontend.spice]]} frontend]} {
        fail "spice/lobtdc_frontend.spice: $frontend"
    }
    set cells [dict merge $cells $frontend]
}
if {[catch {flat_cell $cells lobtdc_frontend} frontendFlat]} { fail "front end: $frontendFlat" }
puts [format "model: front end from %s%s" [expr {$netlistHasFrontend ? "the netlist" : "spice/lobtdc_frontend.spice over the netlist's leaf cells"}] \
    [expr {$frontendFlat ? ", flat, with its inner probes renamed" : ""}]]

cd $dir
set benchStart [clock milliseconds]

# Trigger deck: level and delay at the reference slope
lassign [run_deck trigger "lobtdc model bench: trigger deck at $corner" [deck_body [file join $root bench schmitt.sp]] \
    {vl_ratio delay_ns slope_ref_v_per_us slope_fast_v_per_us}] vlRatio delayNs slopeRef slopeFast
if {[catch {
    lassign [trigger_split $vlRatio $delayNs [expr {$slopeRef * 1e6}] [expr {$slopeFast * 1e6}] $vdd] k triggerNs
} message]} { fail "trigger deck: $message" }

# Pull-down deck: reference switch on-resistance, and the thermistor switch's drive from the clock edge
lassign [run_deck pulldown "lobtdc model bench: pull-down deck at $corner" [deck_body [file join $root bench pulldown.sp]] \
    {ron_ref_ohm driver_delay_ns}] ron driverNs

# Gather the MIM units of the front end's array, without its wiring
if {[catch {
    lassign [mim_array [mim_units $cells lobtdc_frontend]] topNet bottomNet unitParameters others
} message]} { fail "front end's MIM array: $message" }
set unitCell [mim_subckt model_mim_units $unitParameters]
puts "model: [llength $unitParameters] MIM units from $topNet to $bottomNet, $others other MIM units left out"

# Charge ramps: loaded SENSE node, a bare front end and its MIM units alone
set chargeBody [deck_body [file join $root bench model_charge.sp]]
set pattern ".param kl=0.35\n"
if {[string first $pattern $chargeBody] < 0} { fail "bench/model_charge.sp has no line '.param kl=0.35'" }
set chargeBody [string map [list $pattern [format ".param kl=%.9f\n" $k]] $chargeBody]
lassign [run_deck charge "lobtdc model bench: charge ramps at $corner" $chargeBody \
    {sense_charge_down sense_time_down sense_charge_up sense_time_up
     bare_charge_down bare_time_down bare_charge_up bare_time_up
     mim_charge_down mim_time_down mim_charge_up mim_time_up window} $unitCell] \
    senseDown senseTimeDown senseUp senseTimeUp bareDown bareTimeDown bareUp bareTimeUp \
    mimDown mimTimeDown mimUp mimTimeUp window
if {[catch {
    lassign [ramp_capacitance $senseDown $senseTimeDown $senseUp $senseTimeUp $window] capacitance leakage
    lassign [ramp_capacitance $bareDown $bareTimeDown $bareUp $bareTimeUp $window] bareCapacitance
    lassign [ramp_capacitance $mimDown $mimTimeDown $mimUp $mimTimeUp $window] mimCapacitance
} message]} { fail "charge deck: $message" }

# Transistor discharges: the ratio deck with the thermistor at 64 C
set thermistorC 64
set ratioBody [deck_body [file join $root bench ratio.sp]]
set pattern ".param tntc=20\n"
if {[string first $pattern $ratioBody] < 0} { fail "bench/ratio.sp has no line '.param tntc=20'" }
set ratioBody [string map [list $pattern ".param tntc=$thermistorC\n"] $ratioBody]
set endAt [string last "\n.end" $ratioBody]
if {$endAt < 0} { fail "bench/ratio.sp has no .end" }
set ratioBody "[string range $ratioBody 0 $endAt][read_text [file join $root bench model_reference.inc]].end\n"
lassign [run_deck ratio "lobtdc model bench: ratio deck at $corner, thermistor at $thermistorC C" $ratioBody \
    {t_ref_us t_ntc_us ratio_error_signed_pct precharge_ratio}] referenceUs thermistorUs transistorRatioError prechargeRatio

# Model times and ratio error against the transistors'
# The drive delay is in the transistor times, which start at the sequencer flop's clock edge.
set delayNs [expr {$triggerNs + $driverNs}]
if {[catch {deck_param [read_text [file join $root bench ratio.sp]] rref} referenceOhm]} { fail "bench/ratio.sp: $referenceOhm" }
set thermistorOhm [thermistor_ohm $thermistorC]
if {[catch {
    set modelUs [expr {[model_discharge_time $referenceOhm $ron $capacitance $k $vdd $delayNs] * 1e6}]
    set timeError [time_error_pct $modelUs $referenceUs]
    set modelRatioError [model_ratio_error_pct $thermistorOhm $referenceOhm $ron $capacitance $k $vdd $delayNs]
    set ratioDifference [expr {$transistorRatioError - $modelRatioError}]
} message]} { fail "model arithmetic: $message" }

# Transfer sweep of the real RTL around the model
set first -6.0
set step 0.05
set count [expr {round((64.0 - $first) / $step) + 1}]
set parameters [list $vdd $k $ron $capacitance $delayNs]
set overrides {}
foreach name {VDD K RON C T_D} value $parameters {
    lappend overrides [format "-Pmodel_tb.%s=%.9g" $name $value]
}
if {[catch {exec make -s --no-print-directory -C $root logic_sources} sources]} { fail "make logic_sources failed: $sources" }
set sources [lmap path [string trim $sources] {file join $root $path}]
if {![llength $sources]} { fail "make logic_sources lists no RTL" }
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

# Figures; the rows judge the magnitudes, and the signed figures are printed beside them
puts [format "k = %.7f" $k]
puts [format "ron_ohm = %.4f" $ron]
puts [format "c_pf = %.4f" [expr {$capacitance * 1e12}]]
puts [format "c_frontend_pf = %.4f" [expr {$bareCapacitance * 1e12}]]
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
puts [format "ntc_time_transistors_us = %.5f" $thermistorUs]
puts [format "ratio_error_transistors_pct = %.4f" $transistorRatioError]
puts [format "ratio_error_model_pct = %.4f" $modelRatioError]
puts [format "ratio_error_difference_signed_pct = %.4f" $ratioDifference]
puts [format "ratio_error_difference_pct = %.4f" [expr {abs($ratioDifference)}]]
puts [format "transfer_error_c = %.4f" [dict get $summary worst]]
puts [format "transfer_offset_c = %.4f" [dict get $summary offset]]
puts [format "transfer_error_offset_fitted_c = %.4f" [dict get $summary fitted]]
