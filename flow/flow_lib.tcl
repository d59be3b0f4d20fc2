# Flow report parsers

# Read a whole file, failing on a missing one
proc read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Count routing violations after detailed routing
# The router's log gives the count of its last iteration, and its DRC report
# lists each violation; the two must agree.
proc route_violations {log_text drc_text} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $log_text]
    if {![llength $counts]} {
        error "detailed routing log has no violation count"
    }
    set count [lindex $counts end]
    set listed [regexp -all {(?n)^\s*violation type:} $drc_text]
    foreach line [split $drc_text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(violation type:|srcs:|bbox = )} $line]} continue
        error "unexpected line in the DRC report: $line"
    }
    if {$listed != $count} {
        error "DRC report lists $listed violations, the routing log counts $count"
    }
    return $count
}

# Count antenna violations of the check after detailed routing
proc antenna_violations {log_text} {
    set position [string first "detailed_route " $log_text]
    if {$position < 0} {
        error "routing log shows no detailed routing"
    }
    set tail [string range $log_text $position end]
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations} $tail]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations} $tail]
    if {![llength $nets] || ![llength $pins]} {
        error "routing log has no antenna check after detailed routing"
    }
    return [lindex $nets end]
}

# Worst setup and hold slack over the corners
# Each section starts with "== CORNER setup" or "== CORNER hold" and holds
# OpenSTA's slack_only table, one line a path group.
proc worst_slacks {text corners} {
    set found [dict create]
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^== (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $found $section]} {
                error "slack report repeats $corner $check"
            }
            dict set found $section {}
            continue
        }
        if {[string match "== *" $line]} {
            set section ""
            continue
        }
        if {$section eq ""} continue
        if {$line eq "" || [regexp {^(Group\s+Slack|-+)$} $line]} continue
        if {[regexp {^No paths found} $line]} {
            error "slack report finds no paths for $section"
        }
        if {[regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            dict lappend found $section $slack
            continue
        }
        error "unexpected line in the slack report: $line"
    }
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            set key [list $corner $check]
            if {![dict exists $found $key] || ![llength [dict get $found $key]]} {
                error "slack report has no $check slack for corner $corner"
            }
            set slack [tcl::mathfunc::min {*}[dict get $found $key]]
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# Lines between "== NAME" and the next "== " line
proc report_section {text name} {
    set lines {}
    set inside 0
    set seen 0
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {[string trim $line] eq "== $name"}]
            if {$inside} {
                if {$seen} {
                    error "report repeats its $name section"
                }
                set seen 1
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$seen} {
        error "report has no $name section"
    }
    return [join $lines \n]
}

# Total power in watts from report_power
proc total_power {text} {
    set totals [regexp -all -inline -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $text]
    if {[llength $totals] != 5} {
        error "power report has no single total line"
    }
    set power [lindex $totals 4]
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $power] || $power <= 0} {
        error "power report's total is not a positive number: $power"
    }
    return $power
}

# Share of pins whose activity came from the VCD, in percent
proc annotated_share {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+(\d+)$} [string trim $line] -> origin count]} {
            if {[dict exists $counts $origin]} {
                error "activity report repeats $origin"
            }
            dict set counts $origin $count
        }
    }
    if {![dict exists $counts vcd] || ![dict exists $counts unannotated]} {
        error "activity report lacks its vcd or unannotated count"
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total == 0} {
        error "activity report counts no pins"
    }
    return [expr {100.0 * [dict get $counts vcd] / $total}]
}

# Collect "name = number" lines
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Energy of one conversion in nJ from watts and the simulation's times in ns
proc conversion_energy {power run_text} {
    set times [figures $run_text]
    foreach name {en_rise_ns valid_rise_ns} {
        if {![dict exists $times $name]} {
            error "gate-level run printed no $name"
        }
    }
    set span [expr {[dict get $times valid_rise_ns] - [dict get $times en_rise_ns]}]
    if {$span <= 0} {
        error "VALID did not rise after EN"
    }
    return [expr {$power * $span}]
}

# Count the problems that OpenSTA's check_setup reports
# Each problem is a "Warning: There are N ..." line, followed in verbose mode
# by its pins, one an indented line.
proc setup_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Warning: There (?:is|are) (\d+) (.+?)\.?$} $line -> count what]} {
            lappend problems "$count $what"
            continue
        }
        if {[regexp {^\s+\S+$} $line]} continue
        error "unexpected line in the setup check: $line"
    }
    return $problems
}

# Object counts printed as "NAME COUNT", each of which must be positive
proc object_counts {text names} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) (\d+)$} [string trim $line] -> name count]} {
            error "unexpected line in the object counts: $line"
        }
        dict set counts $name $count
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "no count of $name"
        }
        if {[dict get $counts $name] == 0} {
            error "$name matches no instance"
        }
    }
    return $counts
}

# Capacitance of a net in fF from OpenSTA's report_net, whose figures are in
# pF and may be a range over rise and fall, of which the larger is taken.
# Returns a dict of total and wire capacitance and the load pins.
proc net_load {text net} {
    set found [dict create loads {}]
    set section ""
    set number {[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^Net (\S+)$} $line -> name]} {
            if {$name ne $net} {
                error "net report is for $name, not $net"
            }
            dict set found net $name
        } elseif {[regexp "^(Pin|Wire|Total) capacitance: ($number)(?:-($number))?$" $line -> kind low high]} {
            if {$high eq ""} {
                set high $low
            }
            dict set found [string tolower $kind] [expr {1000.0 * max($low, $high)}]
        } elseif {[regexp {^Number of (drivers|loads|pins): (\d+)$} $line -> kind count]} {
            dict set found ${kind}_count $count
        } elseif {$line in {"Driver pins" "Load pins"}} {
            set section [lindex $line 0]
        } elseif {$section eq "Load" && [regexp {^(\S+) input } $line -> pin]} {
            dict lappend found loads $pin
        } elseif {$section eq "Driver" && [regexp {^(\S+) input port} $line -> port]} {
            dict set found driver $port
        } else {
            error "unexpected line in the net report: $line"
        }
    }
    foreach key {net total wire loads driver} {
        if {![dict exists $found $key]} {
            error "net report for $net lacks its $key"
        }
    }
    return $found
}

# Input capacitance in fF of one pin of a Liberty cell, from the pin's own
# capacitance attribute (the library's unit is pF)
proc liberty_pin_capacitance {text cell pin} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "Liberty has no cell $cell"
    }
    set next [string first "cell (\"" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next [string length $text]
    }
    set body [string range $text $start $next]
    set pinStart [string first "pin (\"$pin\")" $body]
    if {$pinStart < 0} {
        error "Liberty cell $cell has no pin $pin"
    }
    if {![regexp {capacitance\s*:\s*([0-9.eE+-]+)\s*;} [string range $body $pinStart end] -> value]} {
        error "Liberty pin $cell/$pin has no capacitance"
    }
    return [expr {$value * 1000.0}]
}

# Pin names of kit cells from the kit's SPICE netlist
proc spice_cell_pins {text cells} {
    set pins [dict create]
    set joined [regsub -all {\n\+} $text { }]
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest] && $cell in $cells} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    foreach cell $cells {
        if {![dict exists $pins $cell]} {
            error "kit SPICE netlist has no subcircuit $cell"
        }
    }
    return $pins
}

# Load on one node of a deck in fF: the inputs of kit cells on it, whose pin
# capacitances come from a dict of CELL/PIN, and capacitors to any node.
# Instances of the subcircuits named in drivers are skipped, and elements of
# other kinds on the node are errors, since their load is unknown. A deck's
# first line is its title, which an include file lacks.
proc deck_node_load {text node cellPins capacitances drivers {title 1}} {
    set node [string tolower $node]
    set total 0.0
    set found 0
    set lines [split [regsub -all {\n\+} $text { }] \n]
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        regsub {;.*$} $line {} line
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields] || [string index [lindex $fields 0] 0] in {* .}} continue
        set kind [string index [lindex $fields 0] 0]
        if {$kind eq "x"} {
            set cell [lindex $fields end]
            set nodes [lrange $fields 1 end-1]
            set position [lsearch -exact $nodes $node]
            if {$position < 0 || [lsearch -exact -nocase $drivers $cell] >= 0} continue
            set matches [lsearch -all -inline -exact -nocase [dict keys $cellPins] $cell]
            if {![llength $matches]} {
                error "$node drives [lindex $fields 0], a $cell of unknown input capacitance"
            }
            set cellName [lindex $matches 0]
            set pin [lindex [dict get $cellPins $cellName] $position]
            if {![dict exists $capacitances $cellName/$pin]} {
                error "no capacitance for $cellName/$pin"
            }
            set total [expr {$total + [dict get $capacitances $cellName/$pin]}]
            incr found
        } elseif {$kind eq "c"} {
            if {$node ni [lrange $fields 1 2]} continue
            set value [lindex $fields 3]
            if {![regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p)?$} $value -> number scale]} {
                error "capacitor [lindex $fields 0] has a value $value that is not read"
            }
            set femtofarads [expr {$scale eq "p" ? $number * 1000.0 : $scale eq "f" ? $number : $number * 1e15}]
            set total [expr {$total + $femtofarads}]
            incr found
        } elseif {$node in [lrange $fields 1 end]} {
            error "$node meets [lindex $fields 0], whose load is not read"
        }
    }
    if {!$found} {
        error "no load on $node"
    }
    return $total
}

# Register groups of the energy report, each with its instance name patterns.
# Flops keep their register names through synthesis, and each clock gate
# sits in the module of the group that it clocks.
set ::energy_groups {
    synchronisers {^sync\.(en_|trig_|trigger_buffer$)}
    counter       {^counter\.(count_|latency|reference_)}
    divider       {^divider\.(remainder|quotient|steps|phase)}
    search_table  {^sequencer\.(probe|search_index)}
    code          {^sequencer\.CODE}
    sequencer     {^sequencer\.(state|phase|PRE_B|PD_REF|PD_NTC|VALID)}
}

# Clock gates and the clock tree's own buffers, delay buffers and loads
set ::clock_tree_pattern {^(clock_input\.gate|.*gate\.gate|clkbuf_.*|clkload.*|delaybuf_.*)$}

# Register group that a clock gate clocks
set ::gate_groups {
    {^sync\.gate\.gate$}              synchronisers
    {^counter\.\w+_gate\.gate$}       counter
    {^divider\.(step_)?gate\.gate$}   divider
    {^sequencer\.search_gate\.gate$}  search_table
    {^sequencer\.code_gate\.gate$}    code
    {^(sequencer\.state_gate|reading_gate)\.gate$} sequencer
}

# Group of a register by its name, or "" for any other instance
proc register_group {name} {
    foreach {group pattern} $::energy_groups {
        if {[regexp $pattern $name]} {
            return $group
        }
    }
    return ""
}

# Group whose registers an endpoint feeds: a register, a clock gate's enable
# or an output port
proc endpoint_group {name} {
    set group [register_group $name]
    if {$group ne ""} {
        return $group
    }
    foreach {pattern gateGroup} $::gate_groups {
        if {[regexp $pattern $name]} {
            return $gateGroup
        }
    }
    if {[regexp {^CODE\[\d\]$} $name]} {
        return code
    }
    if {$name in {PRE_B PD_NTC PD_REF VALID}} {
        return sequencer
    }
    return ""
}

# Group of an instance. Registers and clock cells go by name, and other logic
# by the groups that it feeds: one group takes it, the table feeding both the
# search and CODE counts as the search's, and logic shared by other groups
# counts as the sequencer's.
proc instance_group {name endpoints} {
    if {[regexp $::clock_tree_pattern $name]} {
        return clock_tree
    }
    set group [register_group $name]
    if {$group ne ""} {
        return $group
    }
    set fed {}
    foreach endpoint $endpoints {
        set endpointGroup [endpoint_group $endpoint]
        if {$endpointGroup eq ""} {
            error "$name feeds $endpoint, which belongs to no group"
        }
        lappend fed $endpointGroup
    }
    set fed [lsort -unique $fed]
    if {![llength $fed]} {
        return other
    }
    if {[llength $fed] == 1} {
        return [lindex $fed 0]
    }
    if {[llength $fed] == 2 && "search_table" in $fed && "code" in $fed} {
        return search_table
    }
    return sequencer
}

# Power of each instance in watts from report_power -instances
proc instance_powers {text} {
    set powers [dict create]
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(Internal|Power|-+$|Group)} $line]} continue
        if {![regexp "^($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\S+)$" $line -> \
                internal switching leakage total name]} {
            error "unexpected line in the instance power report: $line"
        }
        if {[dict exists $powers $name]} {
            error "instance power report repeats $name"
        }
        dict set powers $name $total
    }
    if {![dict size $powers]} {
        error "instance power report lists no instance"
    }
    return $powers
}

# What each instance drives, one "INSTANCE LOAD ..." line each, with the
# escapes of the names taken out
proc instance_loads {text} {
    set loads [dict create]
    foreach line [split [string map {\\ {}} $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set name [lindex $fields 0]
        if {[dict exists $loads $name]} {
            error "load report repeats $name"
        }
        dict set loads $name [lrange $fields 1 end]
    }
    if {![dict size $loads]} {
        error "load report lists no instance"
    }
    return $loads
}

# Registers, clock gates and output ports that an instance feeds through
# other logic
proc instance_endpoints {name loads {visiting {}}} {
    if {[info exists ::endpoint_cache($name)]} {
        return $::endpoint_cache($name)
    }
    if {![dict exists $loads $name]} {
        error "load report lacks $name"
    }
    set endpoints {}
    foreach load [dict get $loads $name] {
        if {![dict exists $loads $load] || [endpoint_group $load] ne ""} {
            lappend endpoints $load
        } elseif {$load ni $visiting} {
            lappend endpoints {*}[instance_endpoints $load $loads [concat $visiting $name]]
        }
    }
    set endpoints [lsort -unique $endpoints]
    set ::endpoint_cache($name) $endpoints
    return $endpoints
}

# Power of each group in watts; every instance with power must be in the
# load report
proc group_powers {powers loads} {
    array unset ::endpoint_cache
    set groups [dict create]
    foreach group [concat clock_tree [dict keys $::energy_groups] other] {
        dict set groups $group 0.0
    }
    dict for {name power} $powers {
        set name [string map {\\ {}} $name]
        set group [instance_group $name [instance_endpoints $name $loads]]
        dict set groups $group [expr {[dict get $groups $group] + $power}]
    }
    return $groups
}

# Cells and flops in a routed Verilog netlist, leaving out fill, tap and
# decoupling cells
proc cell_counts {text} {
    set cells 0
    set flops 0
    foreach {match cell} [regexp -all -inline -line {^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(} $text] {
        if {[regexp {__(fill|tap|decap|diode)} $cell]} continue
        incr cells
        if {[regexp {__(df|edf|sdf)} $cell]} {
            incr flops
        }
    }
    if {!$cells} {
        error "routed netlist holds no kit cell"
    }
    return [list $cells $flops]
}

# Load that the benches put on TRIG in fF: each deck's kit cells and
# capacitors on trig, the smaller over the decks. The front end's own wiring
# on TRIG comes from its extraction and is not counted here. Pin names come
# from the kit's SPICE netlist and input capacitances from its Liberty.
proc trigger_bench_load {decks kitSpice libertyText} {
    set cells {}
    foreach text $decks {
        foreach {match cell} [regexp -all -inline -line -nocase {(sky130_fd_sc_hd__\w+)\s*(?:;.*)?$} $text] {
            lappend cells [string tolower $cell]
        }
    }
    set cellPins [spice_cell_pins $kitSpice [lsort -unique $cells]]
    set capacitances [dict create]
    dict for {cell pins} $cellPins {
        foreach pin $pins {
            if {![catch {liberty_pin_capacitance $libertyText $cell $pin} value]} {
                dict set capacitances $cell/$pin $value
            }
        }
    }
    set loads {}
    foreach text $decks {
        lappend loads [deck_node_load $text trig $cellPins $capacitances lobtdc_frontend]
    }
    return [tcl::mathfunc::min {*}$loads]
}
