# Verilog-A model of the front end, compiled by OpenVAF for ngspice

OPENVAF ?= openvaf
MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/frontend.osdi

.PHONY: model model-clean
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/frontend.va mk/model.mk
	mkdir -p $(MODEL_DIR)
	$(OPENVAF) model/frontend.va -o $@.part > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; exit 1; }
	@if grep -qi 'warning\|error' $(MODEL_DIR)/openvaf.log; then cat $(MODEL_DIR)/openvaf.log; rm -f $@.part; echo "$@: OpenVAF printed warnings" >&2; exit 1; fi
	mv -f $@.part $@

model-clean:
	rm -rf $(MODEL_DIR)
