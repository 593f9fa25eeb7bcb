# Test controller for ngspice d_cosim (simulation="ivlng")

IVERILOG ?= iverilog

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/test_ctrl_cosim.vvp
COSIM_SOURCES := rtl/test_ctrl_cosim.sv rtl/test_ctrl.sv

.PHONY: cosim cosim-check cosim-clean
cosim: $(COSIM_VVP)

# Icarus has no option to stop on a warning, so we stop on any text it
# prints. The file is written under another name first, so a failed build
# never leaves a stale .vvp for ngspice to load.
$(COSIM_VVP): $(COSIM_SOURCES) mk/cosim.mk | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s test_ctrl_cosim -o $@.part $(COSIM_SOURCES) 2> $@.log || { cat $@.log; exit 1; }
	@if [ -s $@.log ]; then cat $@.log; rm -f $@.part; echo "$@: iverilog printed warnings" >&2; exit 1; fi
	mv -f $@.part $@

$(COSIM_DIR):
	mkdir -p $@

cosim-check: $(COSIM_VVP)
	python3 tests/cases/run_ctrl_cosim.py

cosim-clean:
	rm -rf $(COSIM_DIR)
