shoal-sense settled: the released core's operating point, the bias that a wake-up settles to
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
XMIC   micd gate src 0 jfet_mic_high
CL     out 0 2p

* the microphone carries the wake-up's DC current, source_v over 20 kOhm (set by the runner); the
* gate is driven by the inverse of the JFET's square law at a 0.9 V drain (bench only)
VTGT   tgt 0 {source_v}
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
op
let settled_out = v(out)
let settled_vrefq = v(vrefq)
let settled_i_mic = i(VIM)
echo "settled_out = $&settled_out" > settled_ref.txt
echo "settled_vrefq = $&settled_vrefq" >> settled_ref.txt
echo "settled_i_mic = $&settled_i_mic" >> settled_ref.txt
.endc
.end
