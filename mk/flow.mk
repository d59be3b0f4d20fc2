# Routed logic

.PHONY: flow flow_sources

# Take the logic through the stock OpenROAD flow and print its figures
flow:
	tclsh flow/flow.tcl

# List the RTL for the flow script
flow_sources:
	@echo $(LOGIC_RTL)
