shoal-sense thd: 50 mV rms at 1 kHz at the microphone's source, FFT of OUT over whole cycles
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supplies and references
VDD    vdd 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* sequencer released: EN high, BOOST and PRESET low
VEN    en 0 {vdd}
VPR    preset 0 0
VPRB   preset_b 0 {vdd}
VBO    boost 0 0

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
* clean 50 mV rms sine at the source: an ideal loop drives the gate (bench only)
VTGT   tgt 0 sin(0.4 0.0707107 1k)
EGATE  gate 0 tgt src 1000
CL     out 0 2p

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
echo "op_out_err_mv = $&out_err_mv"
* 5 ms to settle, the last 5 periods measured
tran 1u 10m 0 1u
let out = v(out)
wrdata thd_out.txt out
.endc
.end
