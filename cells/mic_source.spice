* ---- mic_source.spice : servo-driven microphone supply with preset ------------------------------
.subckt mic_source MIC VG VPC PRESET PRESET_B IPR VDD VSS

* main source
* lvt for VG headroom at ss 1.62 V; W/L 6 gives gm1 near 110 uS at 20 uA (noise) with a low
* enough Vdsat for the cascode at ss; 8 um long for flicker noise and output resistance
XM1   NC  VG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=8 ad=13.9 as=13.9 pd=50.3 ps=50.3
* cascode, long for output resistance (supply rejection), low Vdsat for headroom
XMC   MIC VPC NC  VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=41.2 ps=41.2
* cascode gate follows VG one NMOS Vgs down (250 nA pulled out of VPC by bias_gen): M1's drain
* voltage then tracks its own Vsg, and VPC is as quiet as VG; body tied to source in its own
* p-well over deep n-well, so VPC follows VDD with VG (no body effect)
XMF   VDD VG  VPC VPC sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* integrating capacitor, VG on the middle plates
* 2 x 40 pF: f_c near 17 Hz with the servo's 70 pA tail, kT/C noise within budget
XCI1  VG  VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
XCI2  VDD VG  sky130_fd_pr__cap_mim_m3_2 w=100 l=100 m=2

* preset replica
* 1:25 of M1 (W/L 0.24 against 6): 2 uA of IPR puts M1 near 50 uA
XMR   RS  IPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.92 l=8 ad=0.557 as=0.557 pd=4.42 ps=4.42
* cascode replica on VPC, gate taken below it so the replica sees M1's drain voltage
* IPR is pulled out of this node by bias_gen during PRESET only
XMRC  IPR VPC RS  VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* preset gate, both sides mid-rail
* long channels for low off-leakage into VG
XSN   VG  PRESET   IPR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP   VG  PRESET_B IPR VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads (estimated)
* VG route to servo, 40 um met2
CWVG  VG  VSS 4f
* MIC route to pad side of sense_amp, 60 um met2
CWMIC MIC VSS 6f
.ends mic_source
