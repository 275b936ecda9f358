shoal-sense pd: power-down supply current from a transient, idle and after operation, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* two macros in one transient, each on its own supply so that its current is read apart:
* XIDLE has had EN low since its operating point, XAWAKE is powered down from operation;
* logic drivers have their own supply
VDDI   vddi 0 {vdd}
VDDA   vdda 0 {vdd}
VIO    vio 0 {vdd}
IIREFI 0 irefi 50n
IIREFA 0 irefa 50n
VREFS  vrefs 0 0.9
RREFI  vrefs vrefi 10k
RREFA  vrefs vrefa 10k

* CLK kept running, shared by both macros
XCLK   clk vio vio 0 clock_32k

* idle: EN held low
VENI   ensi 0 0
XDENI  ensi eni vio 0 logic_driver
* after operation: EN falls at 5 us, before the first clock edge
VENA   ensa 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
XDENA  ensa ena vio 0 logic_driver

* macros, microphones, loads
XIDLE  mici outi vrefi irefi clk eni readyi vddi 0 shoal_sense
XMICI  mici gate srci 0 jfet_mic
CLI    outi 0 2p
XAWAKE mica outa vrefa irefa clk ena readya vdda 0 shoal_sense
XMICA  mica gate srca 0 jfet_mic
CLA    outa 0 2p
VGATE  gate 0 0.058

* XAWAKE starts from the awake operating point, EN high with the sequencer done, so that C_int
* holds VG where operation leaves it at each corner, with the charge that EN's fall injects. Its
* guesses are the small-signal benches' solutions, with VG held there by .ic through the
* operating point (both written by scripts/make_nodeset.py). The measurement gives no figure
* unless OUT is at VREFQ and VG well below VDD before EN falls.
* sequencer done: count 26, synchroniser and enable set, READY high, PRESET and BOOST low;
* slave latches of build/wake_seq.spice (Q = a_1108_47#, its complement a_1283_21#; for the
* set flop x_35_, Q = a_1032_413#, its complement a_1182_261#)
.ic v(xawake.xseq.x_32_.a_1108_47#)={vdd} v(xawake.xseq.x_32_.a_1283_21#)=0
.ic v(xawake.xseq.x_33_.a_1108_47#)={vdd} v(xawake.xseq.x_33_.a_1283_21#)=0
.ic v(xawake.xseq.x_34_.a_1108_47#)=0     v(xawake.xseq.x_34_.a_1283_21#)={vdd}
.ic v(xawake.xseq.x_35_.a_1032_413#)={vdd} v(xawake.xseq.x_35_.a_1182_261#)=0
.ic v(xawake.xseq.x_36_.a_1108_47#)=0     v(xawake.xseq.x_36_.a_1283_21#)={vdd}
.ic v(xawake.xseq.x_37_.a_1108_47#)={vdd} v(xawake.xseq.x_37_.a_1283_21#)=0
.ic v(xawake.xseq.x_38_.a_1108_47#)=0     v(xawake.xseq.x_38_.a_1283_21#)={vdd}
.ic v(xawake.xseq.x_39_.a_1108_47#)={vdd} v(xawake.xseq.x_39_.a_1283_21#)=0
.ic v(xawake.xseq.x_40_.a_1108_47#)=0     v(xawake.xseq.x_40_.a_1283_21#)={vdd}
.ic v(xawake.xseq.x_41_.a_1108_47#)={vdd} v(xawake.xseq.x_41_.a_1283_21#)=0
.ic v(xawake.xseq.x_42_.a_1108_47#)={vdd} v(xawake.xseq.x_42_.a_1283_21#)=0
* the core's operating-point guesses, named for XAWAKE
.include $ROOT/benches/nodeset_awake.inc

* the vectors that the measurement reads, so the record stays small
.save i(VDDI) i(VDDA) v(ena) v(vdda) v(xawake.vg) v(outa) v(xawake.vrefq)
* the latch nodes that the .ic lines set, so that a renamed flop stops the run
.save v(xawake.xseq.x_32_.a_1108_47#) v(xawake.xseq.x_33_.a_1108_47#) v(xawake.xseq.x_34_.a_1108_47#)
.save v(xawake.xseq.x_35_.a_1032_413#) v(xawake.xseq.x_36_.a_1108_47#) v(xawake.xseq.x_37_.a_1108_47#)
.save v(xawake.xseq.x_38_.a_1108_47#) v(xawake.xseq.x_39_.a_1108_47#) v(xawake.xseq.x_40_.a_1108_47#)
.save v(xawake.xseq.x_41_.a_1108_47#) v(xawake.xseq.x_42_.a_1108_47#)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
* 0.3 ms: both currents settle within about one clock period of EN's fall. The measurement
* prints the means over the last two windows of three clock periods: at ff they agree within
* 0.1%, and with a 1 ms run within 0.6%; at tt and ss the awake current still falls about 1%
* from one to the next, a tail 0.1 nA above the idle current, so its figure errs high
tran 0.2u 0.3m 0 0.2u
* a missing latch node is an error here
let latches = v(xawake.xseq.x_32_.a_1108_47#) + v(xawake.xseq.x_33_.a_1108_47#) + v(xawake.xseq.x_34_.a_1108_47#) + v(xawake.xseq.x_35_.a_1032_413#) + v(xawake.xseq.x_36_.a_1108_47#) + v(xawake.xseq.x_37_.a_1108_47#) + v(xawake.xseq.x_38_.a_1108_47#) + v(xawake.xseq.x_39_.a_1108_47#) + v(xawake.xseq.x_40_.a_1108_47#) + v(xawake.xseq.x_41_.a_1108_47#) + v(xawake.xseq.x_42_.a_1108_47#)
let en = v(ena)
let vdd = v(vdda)
let i_vdd_idle = -i(VDDI)
let i_vdd_awake = -i(VDDA)
let vg_awake = v(xawake.vg)
let out_awake = v(outa)
let vrefq_awake = v(xawake.vrefq)
wrdata pd_out.txt en vdd i_vdd_idle i_vdd_awake vg_awake out_awake vrefq_awake
.endc
.end
