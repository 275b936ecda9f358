* ---- mic_source.spice : servo-driven microphone supply with preset ------------------------------
.subckt mic_source MIC VG VPC NF NFB PRESET PRESET_B IPR PD VDD VSS

* main source
* lvt for VG headroom at ss 1.62 V; W/L 8 keeps Vdsat low enough for the cascode at 40 uA and
* ss; two 8 um devices in series (the lvt model stops at 8 um) for output resistance (supply
* rejection at ss) and a large gate for flicker noise
XM1A  N1  VG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XM1B  NC  VG  N1  VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* cascode, W/L 120 for 0.11 V over Vdsat at 40 uA and ss; 2 um long: its channel charge,
* which the supply moves into MIC above the loop's band, is a third of a 160/4 um device's
* (supply current at 50 kHz, 40 uA, ss: 2.5 times lower); in an n-well on its source NC,
* so that without body effect its Vsg is 0.15 V lower and VPC leaves the booster's load
* saturated at 40 uA and ss
XMC   MIC VPC NC  NC  sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
* regulated cascode gate
* XMQ copies M1's current at 1:16 (1.25 uA at 20 uA) into the mirror XMND, which sinks the
* booster's and the level shift's currents. The loop holds M1's drain at Vsg(XMB) - Vsg(XMX)
* below VDD: both are lvt PMOS, so their thresholds cancel over process and temperature, and
* the booster at M1's own current density adds about one M1 overdrive, at every corner and
* microphone current. VPC then follows the loop, not a diode, so the sink's output conductance
* no longer moves M1's drain with the supply.
XMQA  NQ1 VG  NQS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQB  ND  VG  NQ1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down: the copy is cut at its source, so that VG held near VDD - 0.7 V by C_int after
* operation draws nothing through it; standard Vt for low leakage at ff 70 C, and on the source
* side, where its drop (a few mV) leaves the copy's drain, and so VPC, as before
XSQ   NQS PD  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* NMOS mirror, large for its flicker noise, which reaches M1's drain through the booster
XMND  ND  ND  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* booster's load, 1:2 of the copy; two 8/8 um devices in series for its flicker noise, which
* reaches M1's drain through 1/gm of the booster: the regulation's largest noise
XMNOA VPC ND  NO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNOB NO1 ND  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift's sink, 1:32 of the copy by size (46 to 57 nA at 40 uA): its current leaves NC,
* so its noise reaches MIC directly; four 8 um devices in series keep its gm low and its area large
XMNXA NF  ND  NX1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXB NX1 ND  NX2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXC NX2 ND  NX3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXD NX3 ND  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level shift, a diode from NC in an n-well of its own on NC: with its body on VDD, its
* threshold would move with M1's drain voltage; weak inversion, W/L 0.5
XMX   NF  NF  NC  NC  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* booster, W/L 1.35/8 at half the copy's current, near M1's current density: it sets the
* split of VDD - MIC, M1B 0.15 V and the cascode 0.11 V over Vdsat at 40 uA and ss (1.5 um
* gave the cascode 30 mV more and M1 the same less, and twice the regulation's noise at ff);
* one small device: its gate, with XMX's 1/gm, is the loop's second pole (the 192 um2 stack
* used before put it near 100 kHz); its gate NFB is a port of its own, joined to NF one
* level up: the loop's break point
XMB   VPC NFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=8 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* gates coupled to their sources
XCND  ND  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* VPC's 3.6 pF, two layers stacked, VPC on the middle plates: the loop's dominant pole, which
* puts its crossover near 200 kHz at 40 uA with 84 deg of margin, the booster's small gate
* well above it; 14.4 pF under the old booster crossed at 46 kHz at 40 uA and ss, and M1's
* drain followed the supply from 10 kHz up
XCPC1 VPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCPC2 VDD VPC sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=1

* integrating capacitor, VG on the middle plates
* 2 x 40 pF: f_c near 10 Hz with the servo's 35 pA tail, its noise within budget
* 32 units a layer (the kit's MIM stops at 30 um), 24.86 um for the value of 2 x 100 x 100 um
XCI1  VG  VDD sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86 m=32
XCI2  VDD VG  sky130_fd_pr__cap_mim_m3_2 w=24.86 l=24.86 m=32

* preset replica
* 1:25 of M1 (W/L 0.32 against 8): 2 uA of IPR puts M1 near 50 uA
XMRA  RS1 IPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
XMRB  RS  IPR RS1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
* cascode replica on VPC, 1:25 of the cascode, gate taken below it so the replica sees M1's
* drain voltage, in an n-well on its source as the cascode is; IPR is pulled out of this node
* by bias_gen during PRESET only
XMRC  IPR VPC RS  RS  sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* preset gate, both sides mid-rail
* long channels for low off-leakage into VG
XSN   VG  PRESET   IPR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP   VG  PRESET_B IPR VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mic_source
