# goalband_frontend build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv chain test pytest signoff schematic-run datasheet tester-window clean
all: xschem cosim venv layout model

include mk/xschem.mk
include mk/cosim.mk
include mk/layout.mk
include mk/model.mk
include mk/sweeps.mk

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# whole circuit with the controller, mission then test-LO I, at typical
chain: all
	signoff sim signoff/frontend.toml chain --corner tt

test: pytest signoff

pytest: all
	$(VENV)/bin/python -m pytest -q tests

# each configuration whole, side by side; each run's log is printed in turn,
# and its verdict is the log's last line
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
		[ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the frontend's whole sign-off run with the core simulated from its schematic,
# for the README's side-by-side figures; not part of CI
schematic-run: all
	signoff run signoff/frontend.toml -D core_layout=

# datasheet tables and curves from a sign-off run's spec folder and the
# records of make p1db and make blockers; RUN_NAME names the run in the text
RUN_SPEC ?= build/signoff/frontend/spec
RUN_NAME ?= the signoff run in $(RUN_SPEC)
datasheet: venv
	$(VENV)/bin/pip install --quiet -e '.[docs]'
	$(VENV)/bin/python doc/electrical.py table $(RUN_SPEC)/values.csv "$(RUN_NAME)" > doc/electrical.rst.part
	mv -f doc/electrical.rst.part doc/electrical.rst
	$(VENV)/bin/python doc/curves.py $(RUN_SPEC) $(SWEEPS_DIR) doc

# the tester's gain window at its own conditions, 27 C and 1.8 V: conv at the
# three process corners, iq over the mismatch samples at tt; not part of CI
TESTER_DIR := build/tester
TESTER_NAME ?= make tester-window
tester-window: all
	rm -rf $(TESTER_DIR)
	mkdir -p $(TESTER_DIR)
	signoff sim signoff/frontend.toml conv --corner tt,ss_hot,ff_hot --at vdd=1.8 --at temp=27 \
		--out $(TESTER_DIR)/process -j 3 > $(TESTER_DIR)/process.log 2>&1
	signoff sim signoff/frontend.toml iq --corner tt --samples 20 \
		--out $(TESTER_DIR)/mismatch -j 4 > $(TESTER_DIR)/mismatch.log 2>&1
	$(VENV)/bin/python doc/electrical.py window $(TESTER_DIR)/process/spec/values.csv \
		$(TESTER_DIR)/mismatch/spec/values.csv "$(TESTER_NAME)" > doc/gain_window.rst.part
	mv -f doc/gain_window.rst.part doc/gain_window.rst

clean:
	rm -rf build
