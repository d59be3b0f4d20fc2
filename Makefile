# lobtdc build and test

SHELL := /bin/bash
CONFIG := signoff/lobtdc.toml

.PHONY: all demo test clean

all:

include $(sort $(wildcard mk/*.mk))

# Run one conversion at the typical corner
# It needs the Verilator logic and the drawn front end, not the synthesised netlist.
demo: cosim layout
	signoff sim $(CONFIG) conv --corner tt

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
