* ---- sense_amp.spice : two-stage Miller transimpedance amplifier, 80k feedback ---------------------

.subckt sense_amp MIC INN VREFQ OUT IB1 IB2 PD VDD VSS

* ---- bias mirrors ----
XMB1  IB1   IB1   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ unit diode, 250n
XMT   TAIL  IB1   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=8   $ x8 tail, 2u
XMB2  IB2   IB2   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   m=1   $ unit diode, 250n
XM7   OUT   IB2   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   m=24  $ x24, 6u, narrow: PSRR

* ---- bias gate coupling ----
XCB1  IB1   VDD   sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1                                                         $ 2 pF, corner 0.3 MHz
XCB2  IB2   VDD   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 m=1                                                         $ 6 pF, corner 0.1 MHz

* ---- first stage ----
* INN is joined to MIC one level up (a loop break point for the loop bench)
XM1   N2    INN   TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=128 l=2  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 m=1   $ weak inversion, low 1/f
XM2   N1    VREFQ TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=128 l=2  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 m=1   $ weak inversion, low 1/f
XM3A  N2    N2    N3    VSS   sky130_fd_pr__nfet_01v8     w=3   l=20 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=1   $ 2 x 20 um: 1/f
XM3B  N3    N2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=3   l=20 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=1   $ 2 x 20 um: 1/f
XM4A  N1    N2    N4    VSS   sky130_fd_pr__nfet_01v8     w=3   l=20 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=1   $ 2 x 20 um: 1/f
XM4B  N4    N2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=3   l=20 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   m=1   $ 2 x 20 um: 1/f

* ---- second stage ----
XM6   OUT   N1    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5 l=10 nf=1  ad=0.435 as=0.435 pd=3.58   ps=3.58   m=3   $ 6u at mirror Vgs
XRZ   N1    NZ    VSS         sky130_fd_pr__res_high_po   w=0.35 l=50 m=1                                              $ 51k, zero near f_t; linear model: a res_xhigh_po here ran away to kilovolts in a start-up transient
XCC   NZ    OUT   sky130_fd_pr__cap_mim_m3_1 w=85 l=85 m=1                                                         $ 14.5 pF, f_t 200k

* ---- feedback ----
XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po  w=0.35 l=10.88 m=1                                           $ 80k at tt

* ---- power-down ----
XMI1  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ PD inverter
XMI2  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ PD inverter
XMS1  IB1   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ tail off
XMS2  IB2   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ load off
XMS3  OUT   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ output low

* wire load
CW1   MIC   VSS   20f
CW2   OUT   VSS   20f
CW3   N1    VSS   10f
CW4   N2    VSS   5f
CW5   TAIL  VSS   10f
CW6   IB1   VSS   5f
CW7   IB2   VSS   5f
.ends sense_amp
