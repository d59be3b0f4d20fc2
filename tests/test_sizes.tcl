# Size table against the hand-written schematics

source [file join [file dirname [info script]] lib.tcl]
source [file join $::root layout sizes.tcl]
source [file join $::root tools sizes_check.tcl]
cd $::root

# Compare each drawn cell's schematic with the table
puts "sizes: table against spice/"
foreach cell {lobtdc_pulldown lobtdc_precharge lobtdc_schmitt} {
    set differences [size_differences $cell [schematic_devices spice/$cell.spice] $devices $resistors]
    check ${cell}_matches_table {![llength $differences]} "([join $differences {; }])"
}
set committed [schematic_devices spice/lobtdc_pulldown.spice]
check pulldown_read_both {[dict size $committed] == 2}
check pulldown_length_read {[dict get $committed xntc l] == 0.26}
check filter_fingers_read {[dict get [schematic_devices spice/lobtdc_schmitt.spice] xcfilt2 nf] == 4}

# Check that the MIM array generator takes its unit from the table
set lines [regexp -all -line -inline {^xunit\d+ SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} \
    [exec tclsh tools/cap_array.tcl -output - 2>/dev/null]]
check cap_units_from_table {[llength $lines] / 3 == [dict get $array units]}
check cap_size_from_table {[lindex $lines 1] == [dict get $array width] && [lindex $lines 2] == [dict get $array length]}

# Catch a schematic that differs from the table
puts "sizes: known differences"
cd [file join $::root tests cases]
set wide [size_differences lobtdc_pulldown [schematic_devices sizes_pulldown_wide.spice] $devices $resistors]
check wide_found {[llength $wide] == 1 && [string match "*xntc w is 276 * 277.0 *" [lindex $wide 0]]} "($wide)"
set unsplit [size_differences lobtdc_pulldown [schematic_devices sizes_pulldown_no_nf.spice] $devices $resistors]
check missing_nf_found {[llength $unsplit] == 1 && [string match "*xref nf is 12 * 1*" [lindex $unsplit 0]]} "($unsplit)"
set extra [size_differences lobtdc_pulldown [schematic_devices sizes_pulldown_extra.spice] $devices $resistors]
check extra_device_found {[llength $extra] == 1 && [string match "*xspare is in the schematic but not in the table*" [lindex $extra 0]]} "($extra)"
set other [size_differences lobtdc_precharge [schematic_devices sizes_pulldown_wide.spice] $devices $resistors]
check wrong_cell_found {[llength $other] == 3} "($other)"

# Refuse a garbled or missing schematic
puts "sizes: broken input"
check_error garbled_width {schematic_devices sizes_pulldown_garbled.spice} {*w=2x76 is not a number*}
check_error missing_schematic {schematic_devices sizes_none.spice} {no readable schematic*}

finish
