* ---- mic_source.spice : servo-driven microphone supply with preset ------------------------------
.subckt mic_source MIC VG VPC PRESET PRESET_B IPR PD VDD VSS

* main source
* lvt for VG headroom at ss 1.62 V; W/L 8 keeps Vdsat low enough for the cascode at 40 uA and
* ss; two 8 um devices in series (the lvt model stops at 8 um) for output resistance (supply
* rejection at ss) and a large gate for flicker noise
XM1A  N1  VG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XM1B  NC  VG  N1  VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* cascode, W/L 40 for a low Vdsat at 40 uA and ss, 4 um long for its gain (supply rejection);
* in an n-well on its source NC, so that without body effect its Vsg is 0.15 V lower and VPC
* leaves the booster's load saturated at 40 uA and ss
XMC   MIC VPC NC  NC  sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=166.4 ps=186.6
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
* NMOS mirror, large for its flicker noise, which reaches M1 through the booster
XMND  ND  ND  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* booster's load, 1:2 of the copy
XMNO  VPC ND  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level shift's sink, 1:32 of the copy (75 nA at 40 uA): its current leaves NC, so its noise
* reaches MIC directly; four 8 um devices in series keep its gm low and its area large
XMNXA NF  ND  NX1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXB NX1 ND  NX2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXC NX2 ND  NX3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXD NX3 ND  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level shift, a diode from NC in an n-well of its own on NC: with its body on VDD, its
* threshold would move with M1's drain voltage; weak inversion, W/L 0.5
XMX   NF  NF  NC  NC  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* booster, four 8 um devices in series (the lvt model stops at 8 um), W/L 6/32 at half the
* copy's current: M1's current density; its gate is the loop's fast node, so it is kept small
XMBA  NB1 NF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBB  NB2 NF  NB1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBC  NB3 NF  NB2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBD  VPC NF  NB3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gates coupled to their sources
XCND  ND  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* VPC's 14.4 pF, two layers stacked, VPC on the middle plates: the loop's dominant pole, well
* below the pole at NF; with 1.8 pF the loop was about 200 kHz wide and the supply gain peaked
* there, and 7.2 pF left 1 dB of margin at ss with 40 uA
XCPC1 VPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCPC2 VDD VPC sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=4

* integrating capacitor, VG on the middle plates
* 2 x 40 pF: f_c near 10 Hz with the servo's 35 pA tail, its noise within budget
* 32 units a layer (the kit's MIM stops at 30 um), 24.86 um for the value of 2 x 100 x 100 um
XCI1  VG  VDD sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86 m=32
XCI2  VDD VG  sky130_fd_pr__cap_mim_m3_2 w=24.86 l=24.86 m=32

* preset replica
* 1:25 of M1 (W/L 0.32 against 8): 2 uA of IPR puts M1 near 50 uA
XMRA  RS1 IPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
XMRB  RS  IPR RS1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
* cascode replica on VPC, gate taken below it so the replica sees M1's drain voltage, in an
* n-well on its source as the cascode is; IPR is pulled out of this node by bias_gen during
* PRESET only
XMRC  IPR VPC RS  RS  sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* preset gate, both sides mid-rail
* long channels for low off-leakage into VG
XSN   VG  PRESET   IPR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP   VG  PRESET_B IPR VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mic_source
