* ---- bias_gen.spice : local bias currents from the 50 nA reference -----------------------------
.subckt bias_gen IREF EN BOOST PRESET PRESET_B PD IB1 IB2 IBS IBB IBR IPR VPC VDD VSS

* enable buffering, 0.5 um long for low leakage at ff 70 C
XI1P  PD   EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N  PD   EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P  ENI  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N  ENI  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference diode
* 50 nA, unit W/L 2/4; stays biased in power-down
XMD   IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate coupled to its source
XCD   IREF VSS  sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* cascode gate
* 50 nA copy into a PMOS diode, mirrored back into a weak NMOS diode: VNC = Vgs(weak) about 0.15 V above VN
XMK1  PKS  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: the 50 nA copy is cut here, since the reference diode stays biased
XSK1  PK   ENI  PKS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2  PK   PK   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3  VNC  PK   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK4  VNC  VNC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gates coupled to their sources
XCK2  PK   VDD  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCK4  VNC  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* power-down: PMOS feed off, cascode gate to VSS, so every output is cut
XPK2  PK   ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK4  VNC  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense_amp and ref_buf bias, 250 nA each
* x5 of the diode
XO1   S1   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XO1C  IB1  VNC  S1  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XO2   S2   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XO2C  IB2  VNC  S2  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOR   SR   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XORC  IBR  VNC  SR  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* servo normal tail, 3 nA
* 1:16 by length, two 10 um devices in series (a single 20 um one stalls the ss operating point)
XOSA  SS   IREF SSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOSB  SSM  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOSC  IBS  VNC  SS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down: cascode of M1 off
XPPC  VPC  ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* boost current, 100 nA with soft release
* BOOST high: VB joins a diode of its own; BOOST low: a 2 nA sink ramps VB down at 1 V/ms, so
* the subthreshold boost current falls by e every 35 us and is gone about 0.3 ms after release
* VB's 2 pF starts near 0 V at each enable: joined to IREF, it pulled every mirror's gate down for
* about 20 us at the start of the preset, so it shares its charge with the boost diode alone
XMK5  VBD  PK   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB  VBD  VBD  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB   VB   BOOST VBD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB   VB   VSS  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XDBA  VB   IREF VBM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBB  VBM  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOB   SB   VB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOBC  IBB  VNC  SB  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset current, 2 uA during PRESET only
* x40 of the diode; its cascode gate is switched, both sides of the switch below 0.7 V
XOI   SI   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=82.3 ps=82.3
XOIC  IPR  VPG  SI  VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=82.3 ps=82.3
XSPG  VPG  PRESET   VNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPPG  VPG  PRESET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimated)
* bias lines to the blocks, 100 to 200 um met2 each
CWB1  IB1  VSS  15f
CWB2  IB2  VSS  15f
CWBR  IBR  VSS  15f
CWBS  IBS  VSS  15f
CWBB  IBB  VSS  15f
CWPR  IPR  VSS  20f
CWPC  VPC  VSS  20f
.ends bias_gen
