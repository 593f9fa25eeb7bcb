# Top-level netlist from the xschem schematic

XSCHEM ?= xschem

XSCHEM_DIR := build/xschem
XSCHEM_NETLIST := $(XSCHEM_DIR)/frontend.spice
XSCHEM_SOURCES := xschem/xschemrc xschem/frontend.sch $(wildcard xschem/*.sym)
FRONTEND_PORTS := rf_in lo_ip lo_in lo_qp lo_qn ibias clk rst_n sen sdi out_ip out_in out_qp out_qn mon vdd vss

.PHONY: xschem xschem-clean
xschem: $(XSCHEM_NETLIST)

# xschem can exit 0 without writing a netlist or with open nets in it, and a
# batch run can fail where HOME has no .xschem folder. So we create that
# folder first and then check the log and the port line ourselves. The netlist
# is written under another name first, so a failed run never leaves a stale one.
$(XSCHEM_NETLIST): $(XSCHEM_SOURCES) mk/xschem.mk | $(XSCHEM_DIR)
	mkdir -p "$(HOME)/.xschem"
	rm -f $@ $@.part
	$(XSCHEM) -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o $(XSCHEM_DIR) -N $(notdir $@).part xschem/frontend.sch > $(XSCHEM_DIR)/xschem.log 2>&1 \
		|| { cat $(XSCHEM_DIR)/xschem.log; exit 1; }
	@test -s $@.part || { cat $(XSCHEM_DIR)/xschem.log; echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@! grep -E 'Warning|Error' $(XSCHEM_DIR)/xschem.log || { echo "$@: xschem reported problems" >&2; exit 1; }
	@grep -qx '\.subckt frontend $(FRONTEND_PORTS)' $@.part \
		|| { echo "$@: no '.subckt frontend' line with the expected ports" >&2; rm -f $@.part; exit 1; }
	mv -f $@.part $@

$(XSCHEM_DIR):
	mkdir -p $@

xschem-clean:
	rm -rf $(XSCHEM_DIR)
