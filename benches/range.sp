shoal-sense range: wake-up with 10 uA and 40 uA microphones, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* VDD ramps up with EN low; EN rises at 200 us
VDD    vdd 0 pwl(0 0 50u {vdd})
VIO    vio 0 pwl(0 0 50u {vdd})
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* CLK 32.768 kHz and EN through kit gates, 5 ns edges; the clock stops at 1.2 ms, after READY
VRUN   run 0 pwl(0 {vdd} 1.2m {vdd} 1.200005m 0)
XCLK   clk run vio 0 clock_32k
VENS   ens 0 pwl(0 0 200u 0 200.005u {vdd})
XDEN   ens en vio 0 logic_driver

* macro, microphone, load
XDUT   mic out vref iref clk en ready vdd 0 shoal_sense
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic_high
CL     out 0 2p

* the source carries 0.2 V (10 uA) in the first run and 0.8 V (40 uA) in the second, with a
* 1 kHz tone of 1 mV rms peaking at OUT when BOOST falls; the gate is driven by the inverse of
* the JFET's square law at a 0.9 V drain (bench only)
VTGT   tgt 0 sin(0.2 1.414m 1k 0 0 60)
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

* Rf replica for the expected gain: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

* the vectors that the measurement reads, so the record stays small
.save v(en) v(ready) v(out) v(src) v(vdd) i(VDD) i(VIM) v(xdut.vrefq) v(rfr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 3.5m 0 1u uic
let en = v(en)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata range_lo.txt en ready out src vdd i_vdd i_mic vrefq
let rf_end = v(rfr)[length(v(rfr))-1]
let gain_rf_db = 20*log10(rf_end/1u/20k)
echo "gain_rf_db = $&gain_rf_db" > range_ref.txt

alter @VTGT[sin] = [ 0.8 1.414m 1k 0 0 60 ]
tran 0.5u 3.5m 0 1u uic
let en = v(en)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata range_hi.txt en ready out src vdd i_vdd i_mic vrefq
.endc
.end
