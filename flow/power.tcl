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

# Report each instance, and what each instance drives
puts "== instances"
report_power -instances [get_cells *] -digits 6
puts "== loads"
foreach instance [[ord::get_db_block] getInsts] {
    set loads {}
    foreach term [$instance getITerms] {
        if {[[$term getMTerm] getIoType] ne "OUTPUT" || [$term getNet] eq "NULL"} continue
        foreach other [[$term getNet] getITerms] {
            if {[$other getInst] ne $instance} {
                lappend loads [[$other getInst] getName]
            }
        }
        foreach port [[$term getNet] getBTerms] {
            lappend loads [$port getName]
        }
    }
    puts [join [concat [list [$instance getName]] [lsort -unique $loads]]]
}

# Report the routed TRIG net
puts "== trigger"
report_net -digits 6 TRIG
puts "== end"
