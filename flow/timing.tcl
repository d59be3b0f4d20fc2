# lobtdc routed logic timing

# Read both corners and the routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Constrain with the clock tree in place
set ::clock_tree_built 1
source $::env(LOBTDC_SDC_FILE)

# List unconstrained endpoints and other gaps in the constraints
puts "== check"
check_setup -verbose
puts "== multicycle"
foreach name {divide_launch divide_capture search_launch search_capture} {
    puts "$name [llength [set $name]]"
}

# Report the worst slack of each group
foreach corner $::env(CORNERS) {
    puts "== $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Show the worst paths
puts "== paths"
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -group_path_count 3 -format end
    report_checks -path_delay max -scenes $corner -fields {slew capacitance}
    report_checks -path_delay min -scenes $corner -fields {slew capacitance}
}
