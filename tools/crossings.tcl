#!/usr/bin/env tclsh
# lobtdc crossings record

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config crossings/lobtdc_crossings.toml
    variable record doc/crossings.md
    variable cores [expr {[info exists ::env(CROSSINGS_CORES)] ? $::env(CROSSINGS_CORES) : 3}]
    variable typical tt
    variable thermistor {64 -6}
    variable samples 30

    # Limits as {figure minimum maximum binding}; an empty bound is open
    variable limits {
        ratio {
            {ratio_error_pct {} 0.3 1}
        }
        schmitt {
            {vl_ratio 0.25 0.45 0}
            {trip_diff_mv -0.2 0.2 0}
            {delay_ns {} 5 0}
            {crowbar_peak_ua {} 10 0}
            {filter_tau_ns {} 50 0}
        }
        precharge {
            {settle_ppm {} 100 0}
            {ileak_off_na {} 0.5 0}
        }
        pulldown {
            {ron_ntc_ohm {} 20 0}
            {ron_ref_ohm {} 20 0}
            {ileak_0p5_na {} 1.5 0}
            {ileak_0p9_na {} 1.5 0}
        }
    }

    # Table columns as {figure heading}
    variable columns {
        ratio {
            {t_ref_us "Reference time (us)"}
            {t_ntc_us "Thermistor time (us)"}
            {ratio_error_signed_pct "Signed error (%)"}
            {ratio_error_pct "Ratio error (%)"}
        }
        schmitt {
            {vl_ratio "VL/VDD"}
            {vl_ratio_fast "VL/VDD at 64 C slope"}
            {vh_ratio "VH/VDD"}
            {trip_diff_mv "Trip shift (mV)"}
            {delay_ns "Delay (ns)"}
            {delay_high_ns "Delay into flop (ns)"}
            {crowbar_peak_ua "Crowbar peak (uA)"}
            {trip_current_ua "Current at trip (uA)"}
            {crowbar_nj "Crowbar energy (nJ)"}
            {filter_tau_ns "Filter tau (ns)"}
        }
        precharge {
            {settle_ppm "Settling short of VDDA (ppm)"}
            {ileak_off_na "Off leakage (nA)"}
            {cap_pf "Array (pF)"}
        }
        pulldown {
            {ron_ntc_ohm "Ron NTC (Ohm)"}
            {ron_ref_ohm "Ron REF (Ohm)"}
            {ileak_0p5_na "Leakage at 0.5 V (nA)"}
            {ileak_0p9_na "Leakage at 0.9 V (nA)"}
            {ileak_1p95_na "Leakage at 1.95 V (nA)"}
        }
    }

    variable titles {
        ratio "Ratio of discharge times"
        schmitt "Schmitt trigger"
        precharge "Precharge switch"
        pulldown "Pull-down pair"
    }
}

# Read the corners of a configuration
proc crossings::read_corners {text} {
    set corners [dict create]
    set inside 0
    set number 0

    # Close the text with a section line, so that the last corner is stored too
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![dict exists $current name]} { error "a corner before line $number has no name" }
                dict set corners [dict get $current name] $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(-?[0-9.]+))$} $line -> key text value]} {
            error "corner entry on line $number not understood: $line"
        }
        dict set current $key [expr {$text ne "" ? $text : $value}]
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} { error "corner $name has no $key" }
        }
        if {[dict exists $corner res] != [dict exists $corner cap]
                || ([dict exists $corner res] && [dict get $corner res] ne [dict get $corner cap])} {
            error "corner $name sets res and cap differently"
        }
    }
    return $corners
}

# Split one result line of signoff sim into its run and figures
proc crossings::parse_line {line} {
    if {![regexp {^(\w+) (\w+)((?: [\w.]+=[^ :]+)*)( mismatch)?: (.*)$} $line -> bench corner changes mismatch body]} {
        error "garbled line: $line"
    }
    set key [string trim "$corner$changes"]
    if {[string first = $body] < 0} {
        error "$bench $key printed no figure: $body"
    }
    set figures [dict create]
    foreach item [split $body ,] {
        set item [string trim $item]
        if {[regexp {^(\w+)=none$} $item -> name]} {
            error "$bench $key: figure $name is missing (not a number)"
        }
        if {![regexp {^(\w+)=(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)$} $item -> name value]} {
            error "$bench $key: garbled figure \"$item\""
        }
        if {[dict exists $figures $name]} {
            error "$bench $key: figure $name printed twice"
        }
        dict set figures $name $value
    }
    return [list $bench $key $figures]
}

# Collect the figures of one bench for every expected run
# With errorsName, a run that can't be read is noted there and left out;
# without it, the first such run raises an error.
proc crossings::collect {text bench keys {errorsName ""}} {
    if {$errorsName ne ""} {
        upvar 1 $errorsName errors
        set errors [dict create]
    }
    set results [dict create]
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} continue
        if {[catch {parse_line $line} parsed]} {
            if {$errorsName eq ""} { error $parsed }
            set key ""
            regexp {^\w+ (\w+(?: [\w.]+=[^ :]+)*)} $line -> key
            dict set errors $key $parsed
            continue
        }
        lassign $parsed name key figures
        if {$key ni $keys} {
            set message "$bench printed a run that was not asked for: $key"
            if {$errorsName eq ""} { error $message }
            dict set errors $key $message
            continue
        }
        if {[dict exists $results $key]} {
            set message "$bench $key printed twice"
            if {$errorsName eq ""} { error $message }
            dict set errors $key $message
            continue
        }
        dict set results $key $figures
    }
    foreach key $keys {
        if {[dict exists $results $key]} continue
        if {$errorsName ne "" && [dict exists $errors $key]} continue
        set message "$bench $key printed no line"
        if {$errorsName eq ""} { error $message }
        dict set errors $key $message
    }
    return $results
}

# Judge one value against {minimum maximum}
proc crossings::number {value} {
    regexp {^-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?$} $value
}

proc crossings::within {value minimum maximum} {
    if {![number $value]} { error "not a number: \"$value\"" }
    if {$minimum ne "" && $value < $minimum} { return 0 }
    if {$maximum ne "" && $value > $maximum} { return 0 }
    return 1
}

# Margin to the nearer bound, negative outside the limit
proc crossings::margin {value minimum maximum} {
    set margins {}
    if {$minimum ne ""} { lappend margins [expr {$value - $minimum}] }
    if {$maximum ne ""} { lappend margins [expr {$maximum - $value}] }
    tcl::mathfunc::min {*}$margins
}

proc crossings::limit_text {minimum maximum} {
    if {$minimum ne "" && $maximum ne ""} {
        if {$minimum == -$maximum} { return "within +-$maximum" }
        return "$minimum to $maximum"
    }
    if {$maximum ne ""} { return "at most $maximum" }
    return "at least $minimum"
}

# Judge every limited figure of one run; return its misses
proc crossings::judge {bench figures} {
    variable limits
    set misses {}
    foreach limit [dict get $limits $bench] {
        lassign $limit figure minimum maximum binding
        if {![dict exists $figures $figure]} {
            error "$bench: figure $figure is missing"
        }
        set value [dict get $figures $figure]
        if {![within $value $minimum $maximum]} {
            lappend misses [list $figure $value [limit_text $minimum $maximum] $binding]
        }
    }
    return $misses
}

# Find the run with the least margin on one figure
proc crossings::worst {bench figure results} {
    variable limits
    set bounds {}
    foreach limit [dict get $limits $bench] {
        if {[lindex $limit 0] eq $figure} { set bounds [lrange $limit 1 2] }
    }
    if {$bounds eq ""} { error "$bench: figure $figure has no limit" }
    set worstKey ""
    dict for {key figures} $results {
        if {![dict exists $figures $figure]} { error "$bench $key: figure $figure is missing" }
        set value [dict get $figures $figure]
        if {![number $value]} { error "$bench $key: not a number: \"$value\"" }
        set slack [margin $value {*}$bounds]
        if {$worstKey eq "" || $slack < $worstSlack} {
            set worstKey $key
            set worstSlack $slack
        }
    }
    if {$worstKey eq ""} { error "$bench: no run to take a worst from" }
    return [list $worstKey [dict get $results $worstKey $figure]]
}

# Read the per-sample values of one row from signoff's values.csv
proc crossings::read_samples {text row} {
    set samples [dict create]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values table has no header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "garbled values line: $line" }
        lassign $fields name where value
        if {$name ne $row} continue
        if {![regexp {^(\w+)((?: [\w.]+=\S+)*) sample (\d+)$} $where -> corner changes sample]} {
            error "garbled sample place: $where"
        }
        if {![number $value]} { error "$where: not a number: \"$value\"" }
        dict lappend samples [string trim "$corner$changes"] $value
    }
    return $samples
}

# Require signoff's summary line of one mismatch place to hold the figure
proc crossings::check_mismatch_line {text key} {
    foreach line [split $text \n] {
        if {![string match "ratio $key mismatch: *" $line]} continue
        set body [string range $line [string length "ratio $key mismatch: "] end]
        foreach item [split $body ,] {
            if {[regexp {^\s*ratio_error_pct=(.+)$} $item -> value]} {
                if {$value eq "none"} { error "ratio $key mismatch: figure ratio_error_pct is missing" }
                return $value
            }
        }
        error "ratio $key mismatch printed no ratio_error_pct: $body"
    }
    error "ratio $key mismatch printed no line"
}

# Worst, mean and sigma of one set of samples
proc crossings::statistics {values} {
    set count [llength $values]
    if {$count < 2} { error "$count samples, and a sigma needs two or more" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    list [tcl::mathfunc::max {*}$values] $mean $sigma
}

# Name each run of a bench at the crossings
proc crossings::run_keys {bench names} {
    variable thermistor
    set keys {}
    foreach name $names {
        if {$bench eq "ratio"} {
            foreach temperature $thermistor { lappend keys "$name tntc=[expr {double($temperature)}]" }
        } else {
            lappend keys $name
        }
    }
    return $keys
}

proc crossings::command {bench names out} {
    variable config
    variable cores
    variable thermistor
    set words [list signoff sim $config $bench --corner [join $names ,]]
    if {$bench eq "ratio"} {
        lappend words --samples 0 --at tntc=[join $thermistor ,]
    }
    concat $words [list -j $cores --out $out]
}

proc crossings::mismatch_command {out} {
    variable config
    variable cores
    variable typical
    variable samples
    variable thermistor
    list signoff sim $config ratio --corner $typical --samples $samples \
        --at tntc=[join $thermistor ,] -j $cores --out $out
}

# Run one command, echoing its lines as they come
proc crossings::run {words} {
    variable root
    puts "crossings: [join $words]"
    set start [clock milliseconds]
    set pipe [open |[concat $words [list 2>@1]] r]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts "  $line"
        append text $line \n
    }
    set status [catch {close $pipe} message]
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
    puts [format "crossings: finished in %.1f min%s" $minutes [expr {$status ? ", exit not zero" : ""}]]
    list $text $status $minutes
}

# Keep what a command printed, beside signoff's own run folders
# signoff refuses an out folder holding files that it did not write, so the text goes elsewhere.
proc crossings::keep {name text} {
    file mkdir build/crossings
    set handle [open [file join build crossings $name.txt] w]
    puts -nonewline $handle $text
    close $handle
}

proc crossings::passives {corner} {
    if {[dict exists $corner res]} { return [dict get $corner res] }
    return typical
}

proc crossings::temperature_text {value} {
    return "[format %g $value] C"
}

# Write one bench section of the record
proc crossings::bench_section {bench keys results errors command minutes} {
    variable columns
    variable titles
    variable limits
    set lines {}
    lappend lines "## [dict get $titles $bench]" ""
    set limited {}
    foreach limit [dict get $limits $bench] {
        lassign $limit figure minimum maximum binding
        lappend limited "$figure [limit_text $minimum $maximum]"
    }
    lappend lines "Limits judged: [join $limited {, }]." ""

    # Build the table
    set header "| Crossing |"
    set rule "|---|"
    if {$bench eq "ratio"} {
        append header " Thermistor |"
        append rule "---|"
    }
    foreach column [dict get $columns $bench] {
        append header " [lindex $column 1] |"
        append rule "---|"
    }
    append header " Result |"
    append rule "---|"
    lappend lines $header $rule
    set failures {}
    set shown [lmap column [dict get $columns $bench] {lindex $column 0}]
    set other [dict create]
    foreach key $keys {
        set name [lindex $key 0]
        set row "| $name |"
        if {$bench eq "ratio"} {
            regexp {tntc=(\S+)} $key -> temperature
            append row " [temperature_text $temperature] |"
        }
        if {[dict exists $errors $key]} {
            foreach column $shown { append row " |" }
            append row " fail: [dict get $errors $key] |"
            lappend failures [list $bench $key run "not read" "" unread [dict get $errors $key]]
            lappend lines $row
            continue
        }
        set figures [dict get $results $key]
        foreach figure [dict keys $figures] {
            if {$figure ni $shown} { dict set other $figure 1 }
        }
        if {[catch {judge $bench $figures} misses]} {
            foreach column $shown { append row " |" }
            append row " fail: $misses |"
            lappend failures [list $bench $key run "not read" "" unread $misses]
            lappend lines $row
            continue
        }
        foreach figure $shown {
            if {![dict exists $figures $figure]} {
                append row " missing |"
                lappend failures [list $bench $key $figure missing "" unread "figure $figure is missing"]
                continue
            }
            append row " [dict get $figures $figure] |"
        }
        if {[llength $misses] == 0} {
            append row " pass |"
        } else {
            set notes {}
            foreach miss $misses {
                lassign $miss figure value limit binding
                lappend notes "$figure $value ($limit)"
                lappend failures [list $bench $key $figure $value $limit [expr {$binding ? "specification" : "budget"}] ""]
            }
            append row " fail: [join $notes {, }] |"
        }
        lappend lines $row
    }
    lappend lines ""

    # Name the least margin of each limited figure
    set read [dict create]
    dict for {key figures} $results {
        if {![dict exists $errors $key]} { dict set read $key $figures }
    }
    if {[dict size $read]} {
        set worstCases {}
        foreach limit [dict get $limits $bench] {
            set figure [lindex $limit 0]
            if {[catch {worst $bench $figure $read} found]} continue
            lassign $found key value
            lappend worstCases "$figure $value at [place $key]"
        }
        lappend lines "Least margin on each limit: [join $worstCases {, }]." ""
    }
    if {[dict size $other]} {
        lappend lines "The deck also prints the intermediate measures [join [lsort [dict keys $other]] {, }], which stay in the run logs." ""
    }
    lappend lines "Made by the following command in [format %.1f $minutes] minutes:" "" "```" [join $command] "```" ""
    return [list [join $lines \n] $failures]
}

# Describe one run key for the failure table
proc crossings::place {key} {
    if {[regexp {^(\S+) tntc=(\S+)$} $key -> name temperature]} {
        return "$name, thermistor [temperature_text $temperature]"
    }
    return $key
}

proc crossings::main {} {
    variable root
    variable config
    variable record
    variable typical
    variable thermistor
    variable samples
    variable titles
    variable cores
    cd $root

    # Read the crossings
    set handle [open $config]
    set corners [read_corners [read $handle]]
    close $handle
    set names [lsearch -all -inline -not -exact [dict keys $corners] $typical]
    if {[llength $names] != 15} { error "$config holds [llength $names] crossings, not 15" }
    puts "crossings: [llength $names] crossings in $config"

    # Run each bench at every crossing, shortest first
    set started [clock milliseconds]
    set sections [dict create]
    set failures [dict create]
    foreach bench {pulldown precharge schmitt ratio} {
        set out build/signoff/crossings_$bench
        set words [command $bench $names $out]
        lassign [run $words] text status minutes
        keep $bench $text
        set keys [run_keys $bench $names]
        set results [collect $text $bench $keys errors]
        lassign [bench_section $bench $keys $results $errors $words $minutes] section misses
        dict set sections $bench $section
        dict set failures $bench $misses
    }

    # Draw the mismatch samples
    set out build/signoff/crossings_mismatch
    set words [mismatch_command $out]
    lassign [run $words] text status minutes
    keep mismatch $text
    set mismatch {}
    set mismatchFailed 0
    if {[catch {
        set handle [open [file join $out spec values.csv]]
        set values [read_samples [read $handle] ratio_mismatch]
        close $handle
        foreach temperature $thermistor {
            set key "$typical tntc=[expr {double($temperature)}]"
            check_mismatch_line $text $key
            if {![dict exists $values $key]} { error "no samples at $key" }
            set found [dict get $values $key]
            if {[llength $found] != $samples} { error "[llength $found] samples at $key, not $samples" }
            lassign [statistics $found] largest mean sigma
            lappend mismatch [list $temperature $largest $mean $sigma]
        }
    } message]} {
        set mismatchFailed 1
        set mismatch $message
    }
    set total [expr {([clock milliseconds] - $started) / 60000.0}]

    # Write the record
    set lines {}
    lappend lines "This file is generated by `make crossings` (tools/crossings.tcl) and is not to be edited." ""
    lappend lines "# Corner crossings" ""
    lappend lines "The shortest bench of each front-end block and the ratio bench were run once, outside CI, at the crossings of process, supply, temperature and passives that the specification's ranges allow. The front end simulated is the extracted layout of lobtdc_frontend (layout/core.tcl, capacitance only), which holds the four drawn cells and the wiring between them. Every figure that the benches print is recorded, failures too. The whole record took [format %.0f $total] minutes of wall time on $cores cores." ""
    lappend lines "| Crossing | Process | VDDA (V) | Temperature (C) | Resistors and capacitors |" "|---|---|---|---|---|"
    foreach name $names {
        set corner [dict get $corners $name]
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [passives $corner] |"
    }
    lappend lines ""
    lappend lines "The ratio row of the specification (at most 0.3 %) is the binding judge at every crossing. The block limits are the budgets of the architecture, which names one corner for each and is applied here at every crossing. The trigger's delay, crowbar and trip shift budgets are already missed at the locked corners (see the design notes, Schmitt trigger), so those misses are shown and do not decide whether a crossing is closed." ""

    # List the failures, binding ones first
    set ordered {}
    foreach bench [dict keys $titles] { lappend ordered {*}[dict get $failures $bench] }
    set failures [concat [lsearch -all -inline -not -index 5 $ordered budget] [lsearch -all -inline -index 5 $ordered budget]]
    lappend lines "## Failures" ""
    set binding 0
    if {[llength $failures] == 0} {
        lappend lines "No figure missed its limit, and every run was read." ""
    } else {
        lappend lines "| Bench | Crossing | Figure | Value | Limit | Judge |" "|---|---|---|---|---|---|"
        foreach failure $failures {
            lassign $failure bench key figure value limit kind detail
            if {$kind ne "budget"} { incr binding }
            if {$detail ne ""} { set value "$value: $detail" }
            set judge [dict get {specification "ratio row" budget "block budget" unread "run not read"} $kind]
            lappend lines "| $bench | [place $key] | $figure | $value | $limit | $judge |"
        }
        lappend lines ""
    }
    foreach bench [dict keys $titles] { lappend lines [dict get $sections $bench] }

    # Write the mismatch section
    lappend lines "## Mismatch at the typical corner" ""
    set corner [dict get $corners $typical]
    lappend lines "The ratio bench was run with $samples mismatch samples (fixed seeds) at $typical, [dict get $corner vdd] V and [dict get $corner temp] C, with the thermistor at both ends of its range. Every sample is held to the ratio row (at most 0.3 %)." ""
    if {$mismatchFailed} {
        lappend lines "The mismatch run could not be read: $mismatch" ""
        incr binding
    } else {
        lappend lines "| Thermistor | Samples | Worst (%) | Mean (%) | Sigma (%) | Result |" "|---|---|---|---|---|---|"
        foreach entry $mismatch {
            lassign $entry temperature largest mean sigma
            set result [expr {[within $largest {} 0.3] ? "pass" : "fail"}]
            if {$result eq "fail"} { incr binding }
            lappend lines [format "| %s | %d | %.4g | %.4g | %.3g | %s |" [temperature_text $temperature] $samples $largest $mean $sigma $result]
        }
        lappend lines ""
    }
    lappend lines "Made by the following command in [format %.1f $minutes] minutes:" "" "```" [join $words] "```"

    set handle [open $record w]
    puts $handle [join $lines \n]
    close $handle
    puts "crossings: wrote $record, [llength $failures] misses, $binding of them binding or unread"
    if {$binding} { exit 1 }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    crossings::main
}
