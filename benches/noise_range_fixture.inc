* ---- noise_range_fixture.inc : input-referred noise with 10 uA and 40 uA microphones -------------
* The including deck sets pe_mode: 0 for the flat mode, 1 for the pre-emphasis arm closed.
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supplies and references
VDD    vdd 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* sequencer released: EN and READY high, BOOST and PRESET low; PE from the mode
VEN    en 0 {vdd}
VPR    preset 0 0
VPRB   preset_b 0 {vdd}
VBO    boost 0 0
VRDY   ready 0 {vdd}
VPE    pe 0 {pe_mode*vdd}

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost pe ready vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic_high
CL     out 0 2p

* the source sits at 0.2 V (10 uA), then 0.8 V (40 uA); the gate is driven by the inverse of the
* JFET's square law at a 0.9 V drain (bench only)
VTGT   tgt 0 0.2 ac 1
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.include $ROOT/benches/rf_replica.inc

.include $ROOT/benches/feedback_noise.inc

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op
* the noise copies take the replicas' values at this corner
let r1_ohm = v(rft)/1u
let r2_ohm = (v(rfr) - v(rft))/1u
let r3_ohm = v(r3r)/1u/6
alter @RR1N[resistance] = $&r1_ohm
alter @RR2N[resistance] = $&r2_ohm
alter @RR3N[resistance] = $&r3_ohm

* 10 uA microphone; no figure unless OUT is within 50 mV of VREFQ and M1 carries the microphone's
* current
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv_lo = $&out_err_mv"
echo "op_i_m1_ua_lo = $&i_m1_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 9 & i_m1_ua < 41
  ac dec 20 50 20k
  let h = v(out)/v(src)
  wrdata noise_gain_lo.txt h
  noise v(out) VTGT dec 20 50 20k 1
  setplot previous
  wrdata noise_lo.txt all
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
  ac dec 20 50 20k
  let h = v(out)/v(src)
  wrdata noise_gain_hi.txt h
  noise v(out) VTGT dec 20 50 20k 1
  setplot previous
  wrdata noise_hi.txt all
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
