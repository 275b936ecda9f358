* ---- wake_fixture.inc : supply ramp, clock, macro and record of the wake-up benches -------------
* The including deck gives EN (node en) and the microphone's gate drive (nodes gate, src).

* VDD ramps up from zero in 50 us
VDD    vdd 0 pwl(0 0 50u {vdd})
VIO    vio 0 pwl(0 0 50u {vdd})
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* CLK 32.768 kHz through a kit gate, 5 ns edges
* the clock stops at 1.2 ms, after READY (edge 29 after EN, 1.083 ms), as the host may; the
* source itself ends after 46 periods (1.40 ms)
VRUN   run 0 pwl(0 {vdd} 1.2m {vdd} 1.200005m 0)
XCLK   clk run vio 0 clock_32k

* macro, microphone's drain current probe, load
XDUT   mic out vref iref clk en ready vdd 0 shoal_sense
VIM    mic micd 0
CL     out 0 2p

* Rf replica for the expected gain: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

* the vectors that the measurement reads, so the record stays small
.save v(en) v(ready) v(out) v(src) v(vdd) i(VDD) i(VIM) v(xdut.vrefq) v(rfr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
* 8 ms after EN: the released servo corrects the bias with a time constant of about 17 ms, so a
* bias still off its settled value near the end of a shorter record would pass unseen
tran 0.5u 8.2m 0 1u uic
let en = v(en)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata wake_out.txt en ready out src vdd i_vdd i_mic vrefq
let rf_end = v(rfr)[length(v(rfr))-1]
let gain_rf_db = 20*log10(rf_end/1u/20k)
echo "gain_rf_db = $&gain_rf_db" > wake_ref.txt
.endc
