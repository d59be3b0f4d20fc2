# Routed logic

.PHONY: flow

# Take the logic through the stock OpenROAD flow and print its figures
flow:
	tclsh flow/flow.tcl
