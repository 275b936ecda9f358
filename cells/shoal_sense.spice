* ---- shoal_sense.spice : microphone current-sensing preamplifier, top level ---------------------
.subckt shoal_sense MIC OUT VREF IREF CLK EN READY VDD VSS

* power-on reset, so that the sequencer starts from its reset state with EN tied high
XPOR   IREF RST_N VDD VSS por

* wake-up sequencer, generated from rtl/wake_seq.sv
XSEQ   CLK EN RST_N PRESET PRESET_B BOOST READY VDD VSS wake_seq

* analog core, loop break points joined
XCORE  MIC MIC OUT VG VG VREFQ VREFQ VREF IREF EN PRESET PRESET_B BOOST VDD VSS shoal_core

* wire loads (estimated)
* sequencer outputs to the core, 200 um met1
CWPR   PRESET   VSS 20f
CWPRB  PRESET_B VSS 20f
CWBO   BOOST    VSS 20f
.ends shoal_sense
