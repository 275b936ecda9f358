* ---- parts.inc : bench microphone and drivers, not part of the macro ---------------------------

* electret microphone: JFET source follower, drain is the macro's MIC input
* about 20 uA at a 0.4 V source; the gate is driven by the bench
.subckt jfet_mic DRAIN GATE SRC VSS
J1    DRAIN GATE SRC jmic
RS    SRC   VSS 20k
CD    DRAIN VSS 2p
.model jmic njf vto=-0.5 beta=0.8m lambda=0.01 cgs=1p cgd=0.3p
.ends jfet_mic

* a microphone whose JFET has ten times the transconductance parameter, for 40 uA at a 0.8 V
* source with the drain still saturated at 0.9 V
.subckt jfet_mic_high DRAIN GATE SRC VSS
J1    DRAIN GATE SRC jmichigh
RS    SRC   VSS 20k
CD    DRAIN VSS 2p
.model jmichigh njf vto=-0.5 beta=8m lambda=0.01 cgs=1p cgd=0.3p
.ends jfet_mic_high

* logic input driver: a kit buffer from its own supply, so the macro's VDD current excludes it
.subckt logic_driver IN OUT VIO VSS
XB    IN VSS VSS VIO VIO OUT sky130_fd_sc_hd__buf_2
.ends logic_driver
