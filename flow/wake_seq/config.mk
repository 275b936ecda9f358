# ---- config.mk : wake_seq in the kit's stock OpenROAD flow ----
export DESIGN_NAME = wake_seq
export PLATFORM    = sky130hd

WAKE_SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# Sources
# slang elaborates the SystemVerilog, as for the transistor netlist
export VERILOG_FILES      = $(abspath $(WAKE_SEQ_FLOW)/../../rtl/wake_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WAKE_SEQ_FLOW)/constraint.sdc

# Floorplan
# about 30 cells, 600 um2 with buffers and taps: a quarter of the core, which holds two power
# straps on met4 and met5; its corners on the site grid (0.46 by 2.72 um)
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 10.12 10.88 59.80 59.84
export PLACE_DENSITY = 0.35

# Corners
# the kit's slowest and fastest views beside 1.62 and 1.98 V; at 1.60 V cold is the slower
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair after the tree
# SDC_FILE is unset by then: the SDC goes under a name of its own
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export WAKE_SEQ_SDC           = $(SDC_FILE)
export POST_CTS_TCL           = $(WAKE_SEQ_FLOW)/post_cts.tcl
