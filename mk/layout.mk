# Front-end layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS ?= lobtdc_cap lobtdc_pulldown lobtdc_precharge lobtdc_schmitt lobtdc_frontend

.PHONY: layout

all: layout

# Draw the leaf cells and the assembled front end into build/layout, one Magic run a cell
layout:
	@test -f $(MAGIC_RC) || { echo "layout: no Magic set-up at $(MAGIC_RC)"; exit 1; }
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		echo "layout: magic run for $$cell"; \
		LAYOUT_CELLS=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
			|| { cat build/layout/$$cell.log; echo "layout: drawing $$cell failed"; exit 1; }; \
		grep '^layout:' build/layout/$$cell.log; \
	done
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.gds || { echo "layout: build/layout/$$cell.gds was not written"; exit 1; }; \
	done
	@case " $(LAYOUT_CELLS) " in *" lobtdc_frontend "*) \
		test -s build/layout/lobtdc_frontend.lef || { echo "layout: build/layout/lobtdc_frontend.lef was not written"; exit 1; } ;; \
	esac

.PHONY: layout-picture

# Redraw the committed pictures of the assembled front end
layout-picture: layout
	$(or $(PYTHON_EXE),python3) tools/layout_picture.py

.PHONY: antenna

# Check the assembled front end's antennas in Magic; make test runs it
antenna: layout
	@mkdir -p build/antenna
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/antenna.tcl < /dev/null > build/antenna/lobtdc_frontend.log 2>&1 \
		|| { tail -20 build/antenna/lobtdc_frontend.log; echo "antenna: Magic failed"; exit 1; }
	tclsh tools/antenna_report.tcl build/antenna/lobtdc_frontend.log

test: antenna
