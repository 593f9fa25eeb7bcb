# Model sweeps at every corner, outside CI: input P1dB and blocker desensitisation.
# Each corner's tables, log and figures land in build/sweeps/SWEEP, failures too.

SWEEPS_DIR := build/sweeps

.PHONY: p1db blockers
p1db blockers: all
	rm -rf $(SWEEPS_DIR)/$@
	mkdir -p $(SWEEPS_DIR)/$@
	signoff sim model/sweeps.toml $@ > $(SWEEPS_DIR)/$@/signoff.log 2>&1; \
	status=$$?; \
	$(VENV)/bin/python -m frontend_measure.sweep_record $@ build/signoff/sweeps.sim.$@/spec/$@ $(SWEEPS_DIR)/$@ \
		&& exit $$status
