shoal-sense wake_por: wake-up with EN tied high through the supply ramp, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* VDD ramps up from zero in 50 us with EN already high
VDD    vdd 0 pwl(0 0 50u {vdd})
VIO    vio 0 pwl(0 0 50u {vdd})
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* CLK 32.768 kHz and EN through kit gates, 5 ns edges
* EN follows the host's supply; the clock stops at 1.4 ms, after READY (1.05 ms at ss)
VRUN   run 0 pwl(0 {vdd} 1.4m {vdd} 1.400005m 0)
XCLK   clk run vio 0 clock_32k
VENS   ens 0 {vdd}
XDEN   ens en vio 0 logic_driver

* macro, microphone, load
XDUT   mic out vref iref clk en ready vdd 0 shoal_sense
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
* 1 kHz tone of 1 mV rms at the source (gate 1.52 mV peak through the follower's 0.93)
VGATE  gate 0 sin(0.058 1.52m 1k 0 0 60)
CL     out 0 2p

* Rf replica for the expected gain: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

* sequencer flops powered up in a state that skips the preset
* count = 5, synchroniser and enable set: without a reset, PRESET never rises and READY
* follows 21 cycles later. Slave latches of build/wake_seq.spice (Q = a_1108_47#, its
* complement a_1283_21#), set below the supply's level since VDD starts at zero; the
* instance names follow synthesis.
.ic v(xdut.xseq.x_32_.a_1108_47#)=0.6 v(xdut.xseq.x_32_.a_1283_21#)=0
.ic v(xdut.xseq.x_33_.a_1108_47#)=0.6 v(xdut.xseq.x_33_.a_1283_21#)=0
.ic v(xdut.xseq.x_38_.a_1108_47#)=0.6 v(xdut.xseq.x_38_.a_1283_21#)=0
.ic v(xdut.xseq.x_39_.a_1108_47#)=0   v(xdut.xseq.x_39_.a_1283_21#)=0.6
.ic v(xdut.xseq.x_40_.a_1108_47#)=0.6 v(xdut.xseq.x_40_.a_1283_21#)=0
.ic v(xdut.xseq.x_41_.a_1108_47#)=0   v(xdut.xseq.x_41_.a_1283_21#)=0.6
.ic v(xdut.xseq.x_42_.a_1108_47#)=0   v(xdut.xseq.x_42_.a_1283_21#)=0.6

* the vectors that the measurement reads, so the record stays small
.save v(en) v(ready) v(out) v(src) v(vdd) i(VDD) i(VIM) v(xdut.vrefq) v(rfr)
.save v(xdut.rst_n) v(xdut.preset) v(xdut.xseq.enabled) v(xdut.xseq.count_0)
.save v(xdut.xseq.count_1) v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
* the latch nodes that the .ic lines set, so that a renamed flop stops the run
.save v(xdut.xseq.x_32_.a_1108_47#) v(xdut.xseq.x_33_.a_1108_47#) v(xdut.xseq.x_38_.a_1108_47#)
.save v(xdut.xseq.x_39_.a_1108_47#) v(xdut.xseq.x_40_.a_1108_47#) v(xdut.xseq.x_41_.a_1108_47#)
.save v(xdut.xseq.x_42_.a_1108_47#)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
* 8 ms after the supply settles: the released servo corrects the bias with a time constant of
* about 17 ms, so a bias still off its settled value near the end of a shorter record would pass
* unseen
tran 0.5u 8.1m 0 1u uic
* a missing latch node is an error here
let latches = v(xdut.xseq.x_32_.a_1108_47#) + v(xdut.xseq.x_33_.a_1108_47#) + v(xdut.xseq.x_38_.a_1108_47#) + v(xdut.xseq.x_39_.a_1108_47#) + v(xdut.xseq.x_40_.a_1108_47#) + v(xdut.xseq.x_41_.a_1108_47#) + v(xdut.xseq.x_42_.a_1108_47#)
let en = v(en)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata por_out.txt en ready out src vdd i_vdd i_mic vrefq
let rf_end = v(rfr)[length(v(rfr))-1]
let gain_rf_db = 20*log10(rf_end/1u/20k)
echo "gain_rf_db = $&gain_rf_db" > por_ref.txt
* the reset and the sequencer's progress
let rst_n = v(xdut.rst_n)
let preset = v(xdut.preset)
let enabled = v(xdut.xseq.enabled)
let count_0 = v(xdut.xseq.count_0)
let count_1 = v(xdut.xseq.count_1)
let count_2 = v(xdut.xseq.count_2)
let count_3 = v(xdut.xseq.count_3)
let count_4 = v(xdut.xseq.count_4)
wrdata por_seq.txt vdd rst_n preset enabled count_0 count_1 count_2 count_3 count_4 ready
.endc
.end
