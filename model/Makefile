# ---- Makefile : the Verilog-A model compiled for ngspice ----

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/model
OPENVAF ?= openvaf

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/shoal_sense.osdi

$(BUILD)/shoal_sense.osdi: $(ROOT)/model/shoal_sense.va
	@mkdir -p $(BUILD)
	$(OPENVAF) $< -o $@

clean:
	rm -f $(BUILD)/shoal_sense.osdi
