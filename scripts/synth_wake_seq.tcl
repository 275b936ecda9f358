# ---- synth_wake_seq.tcl : wake_seq synthesis to sky130_fd_sc_hd ----

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set source  [file join $root rtl wake_seq.sv]
set netlist [file join $root build wake_seq.v]
if {[info exists ::env(WAKE_SEQ_NETLIST)]} { set netlist $::env(WAKE_SEQ_NETLIST) }
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                 sky130_fd_sc_hd__tt_025C_1v80.lib]

# Elaborate
read_slang $source --top wake_seq
hierarchy -check -top wake_seq

# Generic synthesis
synth -top wake_seq -flatten
opt_clean -purge

# Map to kit cells
read_liberty -lib $liberty
# Multi-supply and probe cells are kept out, as in the stock flow.
set avoid {-dont_use *lpflow* -dont_use *probe*}
dfflibmap {*}$avoid -liberty $liberty
abc {*}$avoid -liberty $liberty
opt_clean -purge
setundef -zero
check -assert -noinit
flatten
hierarchy -check -top wake_seq

# Report and write
tee -o [file rootname $netlist].stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $netlist

# JSON netlist for the SPICE netlist, read back from the Verilog one: write_verilog
# names the private cells and nets (_32_, _06_), and the benches use those names.
design -reset
read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top wake_seq
select wake_seq
write_json -selected [file rootname $netlist].json
