# Model bench arithmetic

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        # Only the leading letters count, as in SPICE (10uF is 10u); meg comes before m
        set found 0
        foreach {name value} $scales {
            if {[string first $name $suffix] == 0} {
                set scale $value
                set found 1
                break
            }
        }
        if {!$found} { error "unknown SPICE scale suffix in '$text'" }
    }
    expr {double($mantissa) * $scale}
}

# Take a parameter's value from a deck's .param lines
proc deck_param {deck name} {
    set found {}
    foreach line [split $deck \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        foreach item [regexp -all -inline {\S+\s*=\s*[^\s=]+} $assignments] {
            if {[regexp {^(\S+?)\s*=\s*(\S+)$} $item -> key value] && [string tolower $key] eq [string tolower $name]} {
                lappend found $value
            }
        }
    }
    if {[llength $found] != 1} { error "deck sets .param $name [llength $found] times, not once" }
    spice_number [lindex $found 0]
}

# Collect "name = number" lines of a simulator's output
proc parse_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Return the named figures, each present and finite, or fail
proc require_figures {figures names context} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} { error "$context: no figure $name" }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$context: figure $name is not a finite number: '$value'"
        }
        lappend values $value
    }
    return $values
}

# Split the trigger's reference-slope trip level into a level and a delay
# The deck's vl_ratio is SENSE when the load buffer's output crosses mid-supply
# at the reference slope, so it already holds the delay at that slope, and its
# delay_ns runs from that level at the 64 C slope. A fixed level with a fixed
# delay behind it meets both: the 64 C crossing lies delay (1 - s_ref/s_fast)
# behind the reference level, and the level lies s_ref delay above it.
# Slopes are the magnitudes in V/s that the deck measures at each crossing.
proc trigger_split {vl_ratio delay_ns slope_ref slope_fast vsupply} {
    if {!($slope_fast > $slope_ref && $slope_ref > 0)} {
        error "trigger deck slopes out of order: reference $slope_ref, fast $slope_fast V/s"
    }
    if {!($vsupply > 0)} { error "supply must be positive: $vsupply V" }
    set delay [expr {$delay_ns * 1e-9 / (1.0 - $slope_ref / $slope_fast)}]
    set k [expr {$vl_ratio + $delay * $slope_ref / $vsupply}]
    list $k [expr {$delay * 1e9}]
}

# Capacitance from a charge ramp down and back up over one voltage window
# Each direction takes charge_down and charge_up out of and into the node in
# time_down and time_up. A leakage current of fixed value shortens one ramp
# and lengthens the other, so it is solved for and left out.
proc ramp_capacitance {charge_down time_down charge_up time_up window} {
    if {!($time_down > 0 && $time_up > 0 && $window > 0)} {
        error "ramp times and window must be positive: $time_down s, $time_up s, $window V"
    }
    set leakage [expr {($charge_down - $charge_up) / ($time_down + $time_up)}]
    set capacitance [expr {($charge_down - $leakage * $time_down) / $window}]
    if {!($capacitance > 0)} { error "ramp gives no positive capacitance: $capacitance F" }
    list $capacitance $leakage
}

# Reference discharge time of the model, V0 = VDD
proc model_reference_time {resistance ron capacitance k delay_ns} {
    expr {($resistance + $ron) * $capacitance * log(1.0 / $k) + $delay_ns * 1e-9}
}

# Signed error of one time against another, in percent
proc time_error_pct {model transistors} {
    if {!($transistors > 0)} { error "transistor time must be positive: $transistors" }
    expr {100.0 * ($model - $transistors) / $transistors}
}

# Thermistor resistance at a temperature
proc thermistor_ohm {celsius} {
    expr {100e3 * exp(4250.0 * (1.0 / ($celsius + 273.15) - 1.0 / 298.15))}
}

# Read the sweep lines "reading N T R CODE", numbered from 0 and complete
proc parse_sweep {text count} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "reading *" $line]} continue
        if {[llength $line] != 5
                || ![string is integer -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]
                || ![string is double -strict [lindex $line 3]]
                || ![string is integer -strict [lindex $line 4]]} {
            error "garbled sweep line: '$line'"
        }
        lassign $line -> number celsius resistance code
        if {$number != [llength $rows]} { error "sweep reading $number out of order" }
        lappend rows [list $celsius $resistance $code]
    }
    if {[llength $rows] != $count} { error "sweep gave [llength $rows] readings, not $count" }
    return $rows
}

# Temperature error of one code
proc code_error_c {celsius code} {
    expr {($code + 60) / 2.0 - $celsius}
}

# Worst error of a sweep, and the worst after the best constant offset
# The offset that minimises the worst error is the middle of the error range.
proc sweep_summary {rows} {
    if {![llength $rows]} { error "empty sweep" }
    set worst 0.0
    set low Inf
    set high -Inf
    foreach row $rows {
        lassign $row celsius resistance code
        set error [code_error_c $celsius $code]
        set worst [expr {max($worst, abs($error))}]
        set low [expr {min($low, $error)}]
        set high [expr {max($high, $error)}]
    }
    dict create worst $worst offset [expr {($high + $low) / 2.0}] fitted [expr {($high - $low) / 2.0}]
}

# Write the sweep for the datasheet plots
proc write_sweep_csv {path rows} {
    set handle [open $path w]
    puts $handle "temperature_c,thermistor_ohm,code,error_c"
    foreach row $rows {
        lassign $row celsius resistance code
        puts $handle [format "%.4f,%.3f,%d,%.4f" $celsius $resistance $code [code_error_c $celsius $code]]
    }
    close $handle
}
