# Datasheet plot helpers

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tools datasheet_plots_lib.tcl]
cd $::root

set cases [file join tests cases]
set work [file join build tests plots]
file mkdir $work

puts "plots: reading a transfer sweep"
set path [file join $cases plots_transfer.csv]
set rows [columns [read_csv $path] $path {temperature_c code error_c}]
check plots_sweep_rows {[llength $rows] == 6 && [lindex $rows 2] eq {-5.05 -70 0.05}}

# Bands of 1 C from -6 C: the last point, -4.00, joins the band below it
set envelope [error_envelope $rows]
puts "plots: error bands $envelope"
check plots_envelope_bands {[llength $envelope] == 2}
check plots_envelope_first {[lindex $envelope 0] eq {-5.5 0.0 0.05}} "([lindex $envelope 0])"
check plots_envelope_second {[lindex $envelope 1] eq {-4.5 -0.1 0.0}} "([lindex $envelope 1])"

# Pick the band's extremes whichever order they come in
set reversed [error_envelope [lreverse $rows]]
check plots_envelope_either_order {$reversed eq $envelope} "($reversed)"

puts "plots: reading ratio points"
file mkdir [file join $work run spec]
file copy -force [file join $cases plots_values.csv] [file join $work run spec values.csv]
check_error plots_ratio_missing_supply {ratio_data [file join $work run] $work tt} {*no ratio points at tt, 1.8 V*}

# Sort the points of one supply by thermistor temperature
catch {ratio_data [file join $work run] $work tt}
set handle [open [file join $work ratio_tt_1.4.dat]]
set lines [split [string trim [read $handle]] \n]
close $handle
check plots_ratio_sorted {$lines eq {{-6 0.02} {20 0.01} {64 0.18}}} "($lines)"

# Reject a missing or garbled file
check_error plots_csv_missing {read_csv [file join $cases plots_missing.csv]} {*cannot read*}
check_error plots_csv_garbled {read_csv [file join $cases plots_transfer_garbled.csv]} {*plots_transfer_garbled.csv:3: expected 4 fields*}
check_error plots_column_missing {columns [read_csv $path] $path {temperature_c code slope}} {*has no column slope*}

finish
