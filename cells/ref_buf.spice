* ---- ref_buf.spice : low-noise unity-gain follower of VREF ----------------------------------------

.subckt ref_buf VREF FB VREFQ IB PD VDD VSS

* ---- bias mirror ----
XMB   IB    IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ unit diode, 250n
XMT   TAIL  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=4  $ x4 tail, 1u

* ---- bias gate coupling ----
XCB   IB    VDD   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 m=1                                                      $ 6 pF, tail PSRR

* ---- follower ----
* FB is joined to VREFQ one level up (a loop break point for the loop bench)
XM1   N2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=192 l=4  nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 m=1 $ thermal and 1/f noise
XM2   VREFQ FB    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=192 l=4  nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 m=1 $ thermal and 1/f noise
XM3A  N2    N2    N3A   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ 4 x 8 um lvt: Vgs 0.75 V at fs 70 C
XM3B  N3A   N2    N3B   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all
XM3C  N3B   N2    N3C   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all
XM3D  N3C   N2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all
XM4A  VREFQ N2    N4A   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ 4 x 8 um lvt: Vgs 0.75 V at fs 70 C
XM4B  N4A   N2    N4B   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all
XM4C  N4B   N2    N4C   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all
XM4D  N4C   N2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58   m=1  $ series stack, W/L 1/8 in all

* ---- output capacitor ----
XCO   VREFQ VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1                                                      $ 5 pF, PSRR and PM

* ---- power-down ----
XMI1  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ PD inverter
XMI2  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ PD inverter
XMS1  IB    PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ tail off

* wire load
CW1   VREF  VSS   5f
CW2   VREFQ VSS   10f
CW3   TAIL  VSS   5f
CW4   N2    VSS   5f
CW5   IB    VSS   5f
.ends ref_buf
