# lobtdc routed logic power

# Read the typical corner and the routed design
read_liberty $::env(LOBTDC_TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constrain with the clock tree in place
set ::clock_tree_built 1
source $::env(LOBTDC_SDC_FILE)

# Annotate the conversion's switching activity
read_vcd -scope lobtdc_energy_tb/dut $::env(LOBTDC_VCD)
puts "== activity"
report_activity_annotation
puts "== power"
report_power -digits 6
puts "== end"
