# Logic testbench helpers

# List a macro's RTL as mk/logic.mk gives it (logic or timer)
proc rtl_sources {macro} {
    if {[catch {exec make -s --no-print-directory ${macro}_sources} sources]} {
        error "make ${macro}_sources failed: $sources"
    }
    set sources [string trim $sources]
    if {![llength $sources]} { error "make ${macro}_sources lists no RTL" }
    foreach path $sources {
        if {![file readable $path]} { error "make ${macro}_sources lists $path, which cannot be read" }
    }
    return $sources
}

# List the RTL of both macros, each file once
proc all_rtl_sources {} {
    set sources {}
    foreach path [concat [rtl_sources logic] [rtl_sources timer]] {
        if {$path ni $sources} { lappend sources $path }
    }
    return $sources
}

# Compile the RTL and the testbench
proc compile_bench {work} {
    file mkdir $work
    set sources [rtl_sources logic]
    set bench [file join $work bench.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $bench {*}$sources tests/bench/lobtdc_discharge_stub.sv tests/bench/lobtdc_tb.sv 2>@1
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

# Code for a centred count ratio, clamped to the table range
proc ratio_code {ratio} {
    set celsius [expr {1.0 / (1.0 / 298.15 + log($ratio) / 4250.0) - 273.15}]
    expr {max(-127, min(127, round(2.0 * $celsius - 60.0)))}
}

# Abort one reading in the first precharge and one in the reference
# discharge, then take a whole reading at 20 C
proc reset_arguments {} {
    set referenceNs [expr {100e3 * 300e-12 * log(1 / 0.35) * 1e9}]
    set thermistorNs [expr {127.53e3 * 300e-12 * log(1 / 0.35) * 1e9}]
    set arguments [list +readings=3 +abort_cycles_1=300 +abort_cycles_2=[expr {520 + 600}]]
    foreach reading {1 2 3} {
        lappend arguments +ref_ns_$reading=$referenceNs +ntc_ns_$reading=$thermistorNs
    }
    return $arguments
}

# Read a case file, one case a line, each line accepted by a check command
proc read_case_lines {path check message} {
    set handle [open $path]
    set cases {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![{*}$check $line]} {
            close $handle
            error "$path:$number: $message"
        }
        lappend cases $line
    }
    close $handle
    if {![llength $cases]} { error "$path: no cases" }
    return $cases
}

# Check that a reader rejects a missing file and a garbled second line
proc check_case_file_errors {prefix work reader good bad} {
    file mkdir $work
    set garbled [file join $work garbled.txt]
    set handle [open $garbled w]
    puts $handle "$good\n$bad"
    close $handle
    check_error ${prefix}_cases_missing [list $reader [file join $work missing.txt]] {*no such file*}
    check_error ${prefix}_cases_garbled [list $reader $garbled] {*garbled.txt:2:*}
}
