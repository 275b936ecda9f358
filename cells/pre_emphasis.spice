* ---- pre_emphasis.spice : shunt arm of the pre-emphasis T-network, with C_PE's precharge --------

* Arm TAP - R3 - switch - PL - C_PE - VSS, closed when PE and READY are high and PD is low.
* R3 = 6.7k with the switch, C_PE = 5.0 nF: with R1 = R2 = 40k, f_z 1.2 kHz, f_p 4.8 kHz,
* boost 4. A p-input follower of VREFQ drives PL while the arm is open: 16 uA of tail while
* BOOST is high (5 nF from 0 V to within 2 mV of VREFQ in 0.41 to 0.45 ms of the 0.73 ms pulse),
* 0.5 uA after; off with the arm closed and in power-down.
.subckt pre_emphasis TAP VREFQ PE READY BOOST PD IBP VDD VSS

* ---- R3 ----
* six strips of two feedback units' length (40k each) in parallel, in the feedback strip's
* material and width, so that R3 tracks R1 || R2 over the corners; separate instances, since m
* on the kit's fixed-width wrappers reaches no device. Units of one feedback unit's length ran
* away in start-up transients (the kit's body resistance turns negative at about 48 V across a
* 2.74 um unit, 81 V across a 5.48 um strip)
XR3A  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k
XR3B  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k
XR3C  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k
XR3D  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k
XR3E  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k
XR3F  TAP   N3    VSS         sky130_fd_pr__res_xhigh_po_0p35 l=5.48 m=1                                               $ 40k

* ---- switch ----
* CMOS pair on C_PE's side of R3, where C_PE shunts what its gates couple. TAP swings about 0.79
* to 1.01 V at full scale at 1 kHz (R1 = 40k), and the NMOS alone (gate at 1.62 V at ss 0 C, body
* at VSS) rose from 10 ohm at 0.75 V to 2.4 kOhm at 1.0 V and 11 kOhm at 1.05 V; the PMOS takes
* the upper half. NMOS body at VSS; the PMOS in an n-well of its own on N3, so no junction on
* the arm sees VDD, and its well diode conducts only when C_PE is above TAP (in power-down),
* never into C_PE while it is precharged
XSWN  N3    SW    PL    VSS   sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58   as=60.9 pd=411.6  ps=432.18 m=1 $ switch NMOS, 8 ohm at tt
XSWP  N3    SWP   PL    N3    sky130_fd_pr__pfet_01v8     w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 m=1 $ switch PMOS

* ---- C_PE, 5.0 nF: MOS capacitors under two MIM layers ----
* PL on the PMOS gates and on the MIM stack's middle plates; the PMOS n-well, sources and drains
* and the outer plates at VSS, so the gates sit in accumulation at 0.9 V (within 4.3% over 0.75
* to 1.05 V at tt and ss, 2.8% with the MIM). The kit's varactor (cap_var_lvt) gave the same
* density and a flatter curve, but its model overflowed in the macro's operating points. 1356
* gates of 30 x 10 um under 476 MIM tiles of 30 x 30 um a layer; the varactor array of the same
* gate area measured 0.54 mm2 as drawn
XCV   VSS   PL    VSS   VSS   sky130_fd_pr__pfet_01v8     w=30  l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1356     $ 3.24 nF
XCM1  PL    VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=476                                                          $ 0.87 nF
XCM2  VSS   PL    sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=476                                                          $ 0.87 nF

* C_PE is emptied in power-down, so that the arm has a defined state there and every wake-up
* precharges it from 0 V; 0.42/1 um, tens of uA at first, nothing once PL is at VSS
XPDC  PL    PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ C_PE to VSS in power-down

* ---- logic: SW = PE & READY & !PD ----
* 0.5 um long gates for low leakage at ff 70 C
XI1P  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ PD inverter
XI1N  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ PD inverter
XN1PA SWB   PE    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
XN1PB SWB   READY VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
XN1PC SWB   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
XN1NA SWB   PE    NA1   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
XN1NB NA1   READY NA2   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
XN1NC NA2   PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND3
* slow edges on the switch's gate: with a 0.5 um driver its overlap put a 190 mV, 15 ns spike on TAP
XI2P  SW    SWB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ switch driver
XI2N  SW    SWB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ switch driver
* the open switch PMOS's gate overlaps N3 by about 40 fF, and N3 reaches TAP through R3 alone:
* its driver sits on a filtered supply (80k, 43 pF, corner 46 kHz), so that VDD does not reach
* TAP through the gate in the flat mode; the linear poly model, since a res_xhigh_po strip here
* ran away in a start-up transient
XRQ   VDD   VQ    VSS         sky130_fd_pr__res_high_po_0p35  l=80 m=1                                                 $ 80k, linear model
XCQ   VQ    VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24                                                          $ 43 pF
XI5P  SWP   SW    VQ    VQ    sky130_fd_pr__pfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ switch driver, PMOS
XI5N  SWP   SW    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ switch driver, PMOS

* ---- logic: follower enables ----
* HE: follower on (awake, arm open), HB its complement; BE: boost on (HE and BOOST), BB its complement
XN2PA HB    PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN2PB HB    SWB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN2NA HB    PDB   NB1   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN2NB NB1   SWB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XI3P  HE    HB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ inverter
XI3N  HE    HB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ inverter
XN3PA BB    HE    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN3PB BB    BOOST VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN3NA BB    HE    NC1   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XN3NB NC1   BOOST VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ NAND2
XI4P  BE    BB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ inverter
XI4N  BE    BB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ inverter

* ---- bias: IBP's 250 nA into a PMOS diode ----
XMB   IBP   IBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2   l=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=1  $ unit diode, 250n
XCB   IBP   VDD   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1                                                            $ 1.8 pF, gate to source
XMS1  IBP   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ tails off in power-down

* ---- precharge follower of VREFQ: p-input 5T, output PL ----
* tails switched at their drains, so that their gates stay on IBP and share no charge with it
XMTH  TH    IBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2   l=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2  $ x2 hold tail, 0.5u
XSTH  TAIL  HB    TH    VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold tail switch
XMTB  TB    IBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2   l=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=62 $ x62 boost tail, 15.5u: 0 V to 2 mV in 0.41 to 0.45 ms
XSTB  TAIL  BB    TB    VDD   sky130_fd_pr__pfet_01v8     w=8   l=0.5  nf=2 ad=1.16   as=2.32   pd=8.58 ps=17.16 m=1 $ boost tail switch, 25 mV at ss
* lvt pair, W/L 40, in its own n-well on TAIL: at ss 1.62 V its Vsg leaves the boost tail in
* triode (14.0 of 16.1 uA drawn with boost at tt); 4 um keeps its drain-voltage offset near 1 mV at ff
XM1   N2    VREFQ TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=160 l=4    nf=16 ad=23.2 as=26.1   pd=164.64 ps=185.22 m=1 $ pair
XM2   D2    PL    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=160 l=4    nf=16 ad=23.2 as=26.1   pd=164.64 ps=185.22 m=1 $ pair
* mirror load in two parts, each scaled to its tail (W/L 1/40 for 0.5 uA, 31/40 for 15.5 uA), so
* that N2 sits near PL in hold and boost alike: with one W/L 1 mirror N2 fell to 0.55 V in hold,
* and the pair's drain-voltage mismatch put PL 5 mV below VREFQ
XM3HA N2    N2    N3H1  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part, five 8 um in series
XM3HB N3H1  N2    N3H2  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM3HC N3H2  N2    N3H3  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM3HD N3H3  N2    N3H4  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM3HE N3H4  N2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM4HA PL    N2    N4H1  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part, five 8 um in series
XM4HB N4H1  N2    N4H2  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM4HC N4H2  N2    N4H3  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM4HD N4H3  N2    N4H4  VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM4HE N4H4  N2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1  $ hold part
XM3B  N2    N2    S3B   VSS   sky130_fd_pr__nfet_01v8     w=6.2 l=8    nf=1 ad=1.798  as=1.798  pd=12.98 ps=12.98 m=1 $ boost part
XM4B  PL    N2    S4B   VSS   sky130_fd_pr__nfet_01v8     w=6.2 l=8    nf=1 ad=1.798  as=1.798  pd=12.98 ps=12.98 m=1 $ boost part
XS3B  S3B   BE    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 m=1  $ boost part switch
XS4B  S4B   BE    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 m=1  $ boost part switch
* off with the arm closed: the lvt pair leaks tens of nA at Vsg = 0 at ff 70 C, so M2's drain is
* cut from PL and the mirror's gate grounded; the output switch sits inside the loop, its drop unseen
XSF   D2    HE    PL    VSS   sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 nf=4  ad=5.8  as=8.7    pd=41.16 ps=61.74 m=1  $ output switch, 1.7k at ss
XSN2  N2    HB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ mirror off

* wire loads (estimated)
CW1   TAP   VSS   20f
CW2   VREFQ VSS   10f
CW3   IBP   VSS   15f
CW4   SW    VSS   10f
CW5   SWP   VSS   10f
.ends pre_emphasis
