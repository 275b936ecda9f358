* ---- servo_ota.spice : subthreshold bias-subtraction servo OTA ----------------------------------
.subckt servo_ota OUT VREFQ VG IBS IBB PD VDD VSS

* power-down inverter, 0.5 um long for low leakage at ff 70 C
XIP   PDB  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN   PDB  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* normal tail
* 3 nA pulled out of IBS, 90:1 of one unit device: about 35 pA sets f_c near 10 Hz, which
* keeps the servo's in-band noise low at 40 uA
XMSD  IBS  IBS  VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=8 nf=90 ad=13.05 as=13.34 pd=117.0 ps=119.6
XMSO  NS   IBS  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN  NS   NS   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST  TL   NS   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gates coupled to their sources
XCSD  IBS  VDD  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSN  NS   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPSD  IBS  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSN  NS   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost tail, same pair
* 1:1:1 of IBB (100 nA while boosted, soft-released by bias_gen)
XMBD  IBB  IBB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBO  NB   IBB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN  NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBT  TL   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gates coupled to their sources, small so the boost current follows its soft release
XCBD  IBB  VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBN  NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPBD  IBB  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBN  NB   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* NMOS with a PMOS load, so VG can rise close to VDD when OUT sits low after the preset;
* small W/L for a large Vgs, so the tail sits low and VG can still fall to about 0.5 V
XMNA  DA   VREFQ TL VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB  VG   OUT   TL VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load
* long, subthreshold at 35 pA per side
XMPA  DA   DA   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB  VG   DA   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load gate coupled to its source
* only 50 fF: DA rises 0.44 V as the boost tail decays, and the charge this takes after the
* boosted loop lets go is copied into VG by XMPB (0.2 pF moved the settled bias by +0.6%)
XCPA  DA   VDD  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads (estimated)
CWTL  TL   VSS  2f
CWDA  DA   VSS  2f
.ends servo_ota
