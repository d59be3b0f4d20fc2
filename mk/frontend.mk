# Front-end netlists

.PHONY: cap

# Regenerate the MIM array netlist
cap:
	tclsh tools/cap_array.tcl
