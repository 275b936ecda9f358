# ---- Makefile : wake_seq netlists from the RTL ----

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build
SCRIPTS := $(ROOT)/scripts

PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SPICE    := $(CELLS)/spice/sky130_fd_sc_hd.spice

YOSYS   ?= yosys
PYTHON  ?= python3

# abc can stall without a writable TMPDIR and a terminal type
export TMPDIR ?= /tmp
export TERM   ?= dumb
export PDK_ROOT

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/wake_seq.v $(BUILD)/wake_seq.spice

$(BUILD)/wake_seq.v: $(ROOT)/rtl/wake_seq.sv $(SCRIPTS)/synth_wake_seq.tcl
	@mkdir -p $(BUILD)
	WAKE_SEQ_NETLIST=$@ $(YOSYS) -q -l $(BUILD)/wake_seq.yosys.log -c $(SCRIPTS)/synth_wake_seq.tcl

# Run from the root so that the generated file names its source relative to it
$(BUILD)/wake_seq.spice: $(BUILD)/wake_seq.v $(SCRIPTS)/verilog_to_spice.py
	cd $(ROOT) && $(PYTHON) scripts/verilog_to_spice.py build/wake_seq.v build/wake_seq.spice \
	    --spice $(SPICE) --liberty $(LIBERTY)

clean:
	rm -f $(BUILD)/wake_seq.v $(BUILD)/wake_seq.spice $(BUILD)/wake_seq.stat.txt \
	      $(BUILD)/wake_seq.yosys.log
