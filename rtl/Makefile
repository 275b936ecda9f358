# ---- Makefile : wake_seq netlists from the RTL ----

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build
SCRIPTS := $(ROOT)/scripts

PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SPICE    := $(CELLS)/spice/sky130_fd_sc_hd.spice

YOSYS   ?= yosys
PYTHON  ?= python3

# abc can stall without a writable TMPDIR and a terminal type
export TMPDIR ?= /tmp
export TERM   ?= dumb
export PDK_ROOT

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/wake_seq.v $(BUILD)/wake_seq.json $(BUILD)/wake_seq.spice

# One run writes both netlists
$(BUILD)/wake_seq.v $(BUILD)/wake_seq.json &: $(ROOT)/rtl/wake_seq.sv $(SCRIPTS)/synth_wake_seq.tcl
	@mkdir -p $(BUILD)
	WAKE_SEQ_NETLIST=$(BUILD)/wake_seq.v $(YOSYS) -q -l $(BUILD)/wake_seq.yosys.log \
	    -c $(SCRIPTS)/synth_wake_seq.tcl

# Run from the root so that the generated file names its source relative to it
$(BUILD)/wake_seq.spice: $(BUILD)/wake_seq.json $(SCRIPTS)/netlist_to_spice.py
	cd $(ROOT) && $(PYTHON) scripts/netlist_to_spice.py build/wake_seq.json build/wake_seq.spice \
	    --spice $(SPICE)

clean:
	rm -f $(BUILD)/wake_seq.v $(BUILD)/wake_seq.json $(BUILD)/wake_seq.spice \
	      $(BUILD)/wake_seq.stat.txt $(BUILD)/wake_seq.yosys.log
