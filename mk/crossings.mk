# Corner crossings record

.PHONY: crossings

# Run the block benches at every crossing and write doc/crossings.md
crossings: layout
	tclsh tools/crossings.tcl
