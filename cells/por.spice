* ---- por.spice : power-on reset for the wake-up sequencer -------------------------------------
* RST_N is held low while VDD ramps, until a copy of IREF has pulled VT one PMOS Vsg below
* VDD, and then latches high. Ramps from 0 V in 1 to 50 us release 40 to 140 us after IREF is
* up; ramps of 1 to 10 ms release at VDD = 1.0 V (ff) to 1.4 V (ss), the sequencer then
* starting before the ramp ends. 20 us at 0 V re-arms it; a dip that stays above the release
* level does not, and the host then takes EN low.
.subckt por IREF RST_N VDD VSS

* timing capacitor, coupled to VDD so that VT follows the ramp
* 1 pF: 40 to 140 us to discharge by one PMOS Vsg (0.7 to 0.9 V) with 10 to 15 nA
XCT   VT   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* timing sink
* 1:4 of the 50 nA diode by length, 10 to 15 nA; no current once VT is latched low
XMT   ST   IREF VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* level diode: VT stops one NMOS Vgs above VSS, so a slow ramp trips near Vgs + Vsg
XML   VT   VT   ST   VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector
* narrow PMOS: a Vsg near 0.8 V at a few nA sets both the delay and the level
XMD   DET  VT   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* load, 1:16 of the diode by length, 3 to 4.4 nA: the cell's only static current
XMLA  DET  IREF SL   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLB  SL   IREF VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* DET held low through the ramp, before IREF is up
XCD   DET  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* latch: once DET rises, VT is pulled to VSS and the detector is fully on
XMF   VT   DET  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* 1 um long for low leakage at ff 70 C
XI1P  DETB DET  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N  DETB DET  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P  RST_N DETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N  RST_N DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimated)
* IREF tap from bias_gen, 100 um met2
CWIR  IREF  VSS 10f
* RST_N to the sequencer, 100 um met1
CWRS  RST_N VSS 10f
.ends por
