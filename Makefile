# goalband_frontend build

.PHONY: all
all: xschem cosim

include mk/xschem.mk
include mk/cosim.mk
