# Datasheet plots from a sign-off run

set usage "usage: tclsh tools/datasheet_plots.tcl RUN_FOLDER LABEL OUTPUT_FOLDER"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv run label output
set corners {tt ss_cold ff_hot}

source [file join [file dirname [info script]] datasheet_plots_lib.tcl]

set work [file join build plots]
file mkdir $work $output

puts "plots: reading the ratio points of $run"
set lines {}
foreach {data corner vdd} [ratio_data $run $work $corners] {
    lappend lines "'$data' using 1:2 with linespoints title '$corner, $vdd V'"
}
plot $work ratio_error "
set terminal pngcairo noenhanced size 720,420 font ',10'
set output '[file join $output ratio_error.png]'
set title \"Ratio error on the extracted front end against thermistor temperature\\n$label\"
set xlabel 'Thermistor temperature (C)'
set ylabel 'Ratio error (%)'
set key outside right
set grid
set yrange \[0:0.35\]
set arrow from graph 0, first 0.3 to graph 1, first 0.3 nohead dashtype 2
set label 'limit' at graph 0.02, first 0.31
plot [join $lines {, }]
"
puts "plots: wrote [file join $output ratio_error.png]"

puts "plots: reading the model sweeps of $run"
set codes {}
set errors {}
set colour 0
foreach {data envelope corner} [transfer_data $run $work $corners] {
    incr colour
    lappend codes "'$data' using 1:2 with lines linecolor $colour title '$corner'"
    lappend errors "'$envelope' using 1:3 with lines linecolor $colour title '$corner'" \
        "'$envelope' using 1:2 with lines linecolor $colour notitle"
}
plot $work transfer "
set terminal pngcairo noenhanced size 720,640 font ',10'
set output '[file join $output transfer.png]'
set multiplot layout 2,1 title \"Model with the RTL, thermistor -6 to 64 C in 0.05 C steps\\n$label\"
set grid
set key top left
set xlabel 'Thermistor temperature (C)'
set ylabel 'CODE'
plot [join $codes {, }], 2*x-60 with lines dashtype 2 title '2T - 60'
set key at graph 0.5, graph 0.22 center horizontal
set ylabel 'Error range in each 1 C band (C)'
set yrange \[-1.1:1.1\]
set arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 2
set arrow from graph 0, first -1 to graph 1, first -1 nohead dashtype 2
plot [join $errors {, }]
unset multiplot
"
puts "plots: wrote [file join $output transfer.png]"
