* ---- sense_amp.spice : two-stage Miller transimpedance amplifier, 80k feedback ---------------------

.subckt sense_amp MIC INN VREFQ OUT IB1 IB2 PD VDD VSS

* ---- tail supply filter ----
* The tail source has 0.19 V at ss 1.62 V 0 C, so a large fast carrier on VDD drove it into triode
* at every trough, and the pair mixed the modulated tail current with the carrier that reaches MIC
* from the microphone source: a shift of OUT's mean. The tail group (XMB1, XMT, XCB1, XMS1) sits on
* VTF, in an n-well of its own, behind 5 kOhm and 10 pF (corner 3.2 MHz, 12 mV drop).
XRT   VDD   VTF   VSS         sky130_fd_pr__res_high_po_0p35 l=5 m=1                                                   $ 5k
XCT   VTF   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8                                                         $ 10 pF, 8 units

* ---- bias mirrors ----
XMB1  IB1   IB1   VTF   VTF   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ unit diode, 250n
XMT   TAIL  IB1   VTF   VTF   sky130_fd_pr__pfet_01v8     w=4   l=4  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=8   $ x8 tail, 2u
XMB2  IB2   IB2   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   m=1   $ unit diode, 250n
XM7   OUT   IB2   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1   l=5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   m=24  $ x24, 6u, narrow: PSRR

* ---- bias gate coupling ----
XCB1  IB1   VTF   sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4                                                         $ 2 pF, corner 0.3 MHz; 4 units, 32 x 32 um in all
XCB2  IB2   VDD   sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4                                                     $ 6 pF, corner 0.1 MHz; 4 units, 55 x 55 um in all

* ---- first stage ----
* INN is joined to MIC one level up (a loop break point for the loop bench)
XM1   N2    INN   TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=128 l=2  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 m=1   $ weak inversion, low 1/f
XM2   N1    VREFQ TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=128 l=2  nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 m=1   $ weak inversion, low 1/f
* NMOS load: nfet_01v8_lvt for 0.2 V less Vgs, so the fast lvt pair keeps its Vsd at fs 1.98 V 70 C;
* 4 x 8 um in series (the lvt models stop at 8 um), W 4: 128 um2 a side for 1/f, W/L 1/8
XM3A  N2    N2    N3A   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ 4 x 8 um lvt: Vgs 0.75 V at fs 70 C
XM3B  N3A   N2    N3B   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all
XM3C  N3B   N2    N3C   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all
XM3D  N3C   N2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all
XM4A  N1    N2    N4A   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ 4 x 8 um lvt: Vgs 0.75 V at fs 70 C
XM4B  N4A   N2    N4B   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all
XM4C  N4B   N2    N4C   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all
XM4D  N4C   N2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=4   l=8  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1   $ series stack, W/L 1/8 in all

* ---- second stage ----
XM6   OUT   N1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2   l=8  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   m=3   $ 6u at mirror Vgs: W/L 6 x the load's 1/8, lvt as the load
XRZ   N1    NZ    VSS         sky130_fd_pr__res_high_po_0p35  l=36.5 m=1                                               $ 37k, 1.8/gm6 as before: zero near f_t, supply rejection at 1 MHz; linear model: a res_xhigh_po here ran away to kilovolts in a start-up transient
XCC   NZ    OUT   sky130_fd_pr__cap_mim_m3_1 w=28.33 l=28.34 m=9                                                   $ 14.5 pF, f_t 200k; 9 units, 7225.9 um2 for 85 x 85

* ---- feedback ----
XRF   OUT   MIC   VSS         sky130_fd_pr__res_xhigh_po_0p35 l=10.88 m=1                                              $ 80k at tt

* ---- power-down ----
XMI1  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ PD inverter
XMI2  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ PD inverter
XMS1  IB1   PDB   VTF   VTF   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ tail off
XMS2  IB2   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ load off
XMS3  OUT   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   $ output low

.ends sense_amp
