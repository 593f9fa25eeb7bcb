# goalband_frontend build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv chain test pytest signoff schematic-run clean
all: xschem cosim venv layout

include mk/xschem.mk
include mk/cosim.mk
include mk/layout.mk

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

# each configuration whole; the verdict is the last line of each run
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

# the frontend's whole sign-off run with the core simulated from its schematic,
# for the README's side-by-side figures; not part of CI
schematic-run: all
	signoff run signoff/frontend.toml -D core_layout=

clean:
	rm -rf build
