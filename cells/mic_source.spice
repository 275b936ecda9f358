* ---- mic_source.spice : servo-driven microphone supply with preset ------------------------------
.subckt mic_source MIC VG VPC PRESET PRESET_B IPR PD VDD VSS

* main source
* lvt for VG headroom at ss 1.62 V; W/L 8 keeps Vdsat low enough for the cascode at 40 uA and
* ss; two 8 um devices in series (the lvt model stops at 8 um) for output resistance (supply
* rejection at ss) and a large gate for flicker noise
XM1A  N1  VG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XM1B  NC  VG  N1  VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* cascode, W/L 40 for a low Vdsat at 40 uA and ss, 4 um long for its gain (supply rejection)
XMC   MIC VPC NC  VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=166.4 ps=186.6
* cascode gate from a replica of M1
* XMQ copies M1's current at 1:16 (1.25 uA at 20 uA); the copy is mirrored out of the lvt diode
* XMB at 1/3.8 of the replica's W/L, so Vsg(XMB) is near Vth + 1.95 Vov1 and M1's drain sits
* about one overdrive below its source at every corner and microphone current; more copy
* current would lower VPC's noise, less would save power
XMQA  NQ1 VG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQB  NQ  VG  NQ1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down: the replica branch is cut, so bias_gen can hold VPC at VDD without a current;
* lvt and wide, since its threshold sets the copy's drain: a standard-Vt switch left the copy at
* the edge of triode at ss, and VPC then followed VDD only about 93%
XSQ   ND  PD  NQ  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1:1 NMOS mirror, large for its flicker noise, which reaches M1 through VPC
XMND  ND  ND  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNO  VPC ND  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four 8 um devices in series make the 32 um diode
XMBA  NB1 VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMBB  NB2 VPC NB1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMBC  NB3 VPC NB2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMBD  VPC VPC NB3 VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98
* gates coupled to their sources
XCND  ND  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCPC  VPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* integrating capacitor, VG on the middle plates
* 2 x 40 pF: f_c near 10 Hz with the servo's 35 pA tail, its noise within budget
* 32 units a layer (the kit's MIM stops at 30 um), 24.86 um for the value of 2 x 100 x 100 um
XCI1  VG  VDD sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86 m=32
XCI2  VDD VG  sky130_fd_pr__cap_mim_m3_2 w=24.86 l=24.86 m=32

* preset replica
* 1:25 of M1 (W/L 0.32 against 8): 2 uA of IPR puts M1 near 50 uA
XMRA  RS1 IPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
XMRB  RS  IPR RS1 VDD sky130_fd_pr__pfet_01v8_lvt w=5.12 l=8 ad=1.485 as=1.485 pd=10.82 ps=10.82
* cascode replica on VPC, gate taken below it so the replica sees M1's drain voltage
* IPR is pulled out of this node by bias_gen during PRESET only
XMRC  IPR VPC RS  VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* preset gate, both sides mid-rail
* long channels for low off-leakage into VG
XSN   VG  PRESET   IPR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP   VG  PRESET_B IPR VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mic_source
