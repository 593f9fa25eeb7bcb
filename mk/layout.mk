# Core layout from the Magic script, and its picture

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_DIR := build/layout
CORE_GDS := $(LAYOUT_DIR)/core.gds
CORE_PNG := doc/core_layout.png

.PHONY: layout layout-png layout-clean
layout: $(CORE_GDS)

# Magic exits 0 after most script errors, so the log is checked for Tcl
# errors and the GDS is written under another name first.
$(CORE_GDS): layout/core.tcl mk/layout.mk
	rm -f $@ $(LAYOUT_DIR)/core.log
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > $(LAYOUT_DIR)/core.log 2>&1 < /dev/null \
		|| { cat $(LAYOUT_DIR)/core.log; exit 1; }
	@! grep -E '^(Error|error while|invalid command)|can.t read' $(LAYOUT_DIR)/core.log || { echo "$@: the layout script failed" >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/core.gds.part || { cat $(LAYOUT_DIR)/core.log; echo "$@: Magic wrote no GDS" >&2; exit 1; }
	mv -f $(LAYOUT_DIR)/core.gds.part $@
	@grep '^core:' $(LAYOUT_DIR)/core.log

layout-png: $(CORE_GDS) layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $(CORE_GDS) $(CORE_PNG) 1200

layout-clean:
	rm -rf $(LAYOUT_DIR)
