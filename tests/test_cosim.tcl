# Verilator model through d_cosim

source [file join [file dirname [info script]] lib.tcl]
cd $::root

set library [file normalize build/cosim/lobtdc_cosim.so]
set work [file join build tests cosim]
file mkdir $work

set clockNs 31.25
set clockDelayNs 2.0
set enableNs 1007.2
set senseRiseNs 150.0
set referenceCount 1007
set thermistorCount 1285

# Time of rising clock edge number k, at mid-swing
proc edge_ns {k} {
    expr {$::clockDelayNs + 0.05 + $k * $::clockNs}
}

check cosim_library_built {[file exists $library]} "(run make cosim)"
if {![file exists $library]} { finish }

# Work out the switch edges of a reading from the count definition, and
# drive TRIG from them as the front end would. In host mode the timer counts
# 128 edges of CLK gated by EN, where EN rising while CLK is high counts as
# the first, and raises EN_C at the falling edge of CLK after the last, so the
# conversion logic's synchronisers take the next rising edge as their first.
set first [expr {int(ceil(($enableNs - $clockDelayNs - 0.05) / $clockNs))}]
set clockHigh [expr {fmod($enableNs - $clockDelayNs, $clockNs) < 15.6}]
set enableEdge [expr {$first + 127 - $clockHigh}]
set prechargeEdge [expr {$enableEdge + 4}]
set referenceEdge [expr {$prechargeEdge + 513}]
set referenceNs [expr {($referenceCount + 0.5) * $clockNs}]
set thermistorEdge [expr {$referenceEdge + $referenceCount + 133}]
set thermistorNs [expr {($thermistorCount + 0.5) * $clockNs}]
set secondPrechargeNs [edge_ns [expr {$referenceEdge + $referenceCount + 4}]]
# The timer captures CODE_C one edge after the conversion logic's VALID_C
# rises and raises VALID one edge after that
set validEdge [expr {$thermistorEdge + $thermistorCount + 3 + 1 + 23 + 16 + 1 + 2}]
set stopNs [expr {[edge_ns $validEdge] + 500}]
set trigger [list 0 1.8 \
    [expr {[edge_ns $prechargeEdge] + $senseRiseNs}] 1.8 \
    [expr {[edge_ns $prechargeEdge] + $senseRiseNs + 1}] 0 \
    [expr {[edge_ns $referenceEdge] + $referenceNs}] 0 \
    [expr {[edge_ns $referenceEdge] + $referenceNs + 1}] 1.8 \
    [expr {$secondPrechargeNs + $senseRiseNs}] 1.8 \
    [expr {$secondPrechargeNs + $senseRiseNs + 1}] 0 \
    [expr {[edge_ns $thermistorEdge] + $thermistorNs}] 0 \
    [expr {[edge_ns $thermistorEdge] + $thermistorNs + 1}] 1.8]
set points {}
foreach {time level} $trigger { lappend points [format %.3fn $time] $level }

set outputs {pre_b pd_ntc pd_ref code0 code1 code2 code3 code4 code5 code6 code7 valid}
set analog {}
foreach name $outputs { lappend analog ${name}_a }

# Write the deck
set deck [file join $work cosim.cir]
set handle [open $deck w]
puts $handle "lobtdc logic through d_cosim
vclk clk_a 0 pulse(0 1.8 ${clockDelayNs}n 0.1n 0.1n 15.525n ${clockNs}n)
ven en_a 0 pwl(0 0 [expr {$enableNs - 0.1}]n 0 ${enableNs}n 1.8)
vtrig trig_a 0 pwl($points)
vlow low_a 0 0
ainputs \[clk_a en_a trig_a low_a low_a low_a low_a low_a low_a low_a\] \[clk en trig timer interval3 interval2 interval1 interval0 wclk rclk\] input_bridge
.model input_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
alogic \[clk en trig timer interval3 interval2 interval1 interval0 wclk rclk\] \[$outputs sleep ring_enable wake_enable\] lobtdc_cosim
.model lobtdc_cosim d_cosim simulation=\"$library\"
aoutputs \[$outputs\] \[$analog\] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n)
.control
save $analog
tran 1n [format %.0fn $stopNs]"
foreach name $outputs {
    puts $handle "meas tran ${name}_low find v(${name}_a) at=500n"
    puts $handle "meas tran ${name}_end find v(${name}_a) at=[format %.0fn [expr {$stopNs - 10}]]"
    puts $handle "meas tran ${name}_before find v(${name}_a) at=[format %.3fn [expr {[edge_ns $validEdge] - $clockNs / 2}]]"
}
puts $handle "meas tran precharge_fall when v(pre_b_a)=0.9 fall=1
meas tran precharge_rise when v(pre_b_a)=0.9 rise=1 td=${enableNs}n
meas tran reference_off when v(pd_ref_a)=0.9 fall=1
meas tran thermistor_on when v(pd_ntc_a)=0.9 rise=1
meas tran valid_rise when v(valid_a)=0.9 rise=1
.endc
.end"
close $handle

puts "cosim: running $deck ([format %.1f [expr {$stopNs / 1000}]] us)"
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    puts $output
}
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set figures $name $value
    }
}

# Read a figure, or fail when the measure did not run
proc figure {name} {
    if {![dict exists $::figures $name]} { error "no figure $name" }
    dict get $::figures $name
}

# Read the code bits as a byte
proc code_at {suffix} {
    set code 0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[figure code${bit}_$suffix] > 0.9} { incr code [expr {1 << $bit}] }
    }
    return $code
}

# Check the EN-low outputs
check cosim_enable_low_switches {[figure pre_b_low] > 0.9 && [figure pd_ref_low] > 0.9 && [figure pd_ntc_low] < 0.9}
check cosim_enable_low_code {[code_at low] == 0x80 && [figure valid_low] < 0.9} \
    "(CODE [format 0x%02x [code_at low]])"

# Check the edge timing, allowing a few ns for the bridges
set fall [expr {[figure precharge_fall] * 1e9}]
set length [expr {([figure precharge_rise] - [figure precharge_fall]) * 1e9 / $clockNs}]
puts [format "cosim: PRE_B falls %.2f ns after edge %d, precharge %.3f cycles" \
    [expr {$fall - [edge_ns $prechargeEdge]}] [expr {$prechargeEdge - $first + 1}] $length]
check cosim_precharge_edge {$fall > [edge_ns $prechargeEdge] && $fall < [edge_ns $prechargeEdge] + 5}
check cosim_reference_off_edge {abs([figure reference_off] * 1e9 - [edge_ns [expr {$prechargeEdge - 1}]] - 2.5) < 2.5}
check cosim_precharge_length {abs($length - 512) < 0.01} "($length cycles)"
check cosim_thermistor_on {abs([figure thermistor_on] * 1e9 - [edge_ns $thermistorEdge] - 2.5) < 2.5} \
    "([figure thermistor_on] s)"

# Check the finished reading: N_ref 1007 and N_ntc 1285 give -20 (0xec)
set code [code_at end]
puts [format "cosim: VALID rises at %.3f us, CODE 0x%02x" [expr {[figure valid_rise] * 1e6}] $code]
check cosim_valid_edge {abs([figure valid_rise] * 1e9 - [edge_ns $validEdge] - 2.5) < 2.5}
check cosim_code {[figure valid_end] > 0.9 && $code == 0xec} "(CODE [format 0x%02x $code])"
set early [code_at before]
check cosim_code_before_valid {[figure valid_before] < 0.9 && $early == 0xec} \
    "(CODE [format 0x%02x $early] half a cycle before VALID)"

finish
