shoal-sense psrr_range: supply-to-output gain with 10 uA and 40 uA microphones
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supplies and references
VDD    vdd 0 {vdd} ac 1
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

* the source sits at 0.2 V (10 uA), then 0.8 V (40 uA); the gate is driven by the inverse of the
* JFET's square law at a 0.9 V drain (bench only)
VTGT   tgt 0 0.2
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 10 uA microphone; no figure unless OUT is within 50 mV of VREFQ and M1 carries the microphone's
* current
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv_lo = $&out_err_mv"
echo "op_i_m1_ua_lo = $&i_m1_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 9 & i_m1_ua < 41
  ac dec 40 10 100meg
  let h = v(out)/v(vdd)
  wrdata psrr_lo.txt h
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end

* 40 uA microphone
alter VTGT dc = 0.8
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv_hi = $&out_err_mv"
echo "op_i_m1_ua_hi = $&i_m1_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 9 & i_m1_ua < 41
  ac dec 40 10 100meg
  let h = v(out)/v(vdd)
  wrdata psrr_hi.txt h
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
.end
