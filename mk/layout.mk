# Front-end layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS ?= lobtdc_cap lobtdc_pulldown lobtdc_precharge lobtdc_schmitt

.PHONY: layout

all: layout

# Draw the four leaf cells into build/layout
layout:
	@test -f $(MAGIC_RC) || { echo "layout: no Magic set-up at $(MAGIC_RC)"; exit 1; }
	LAYOUT_CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.gds || { echo "layout: build/layout/$$cell.gds was not written"; exit 1; }; \
	done

.PHONY: layout-picture

# Redraw the committed picture of the four cells
layout-picture: layout
	$(or $(PYTHON_EXE),python3) tools/layout_picture.py
