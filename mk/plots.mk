# Datasheet plots

PLOTS_RUN := build/signoff/lobtdc
PLOTS_LABEL ?= signoff run in $(PLOTS_RUN)

.PHONY: plots

# Draw the ratio and transfer plots from the last signoff run of lobtdc.toml
plots:
	tclsh tools/datasheet_plots.tcl $(PLOTS_RUN) "$(PLOTS_LABEL)" doc
