* ---- noise_fixture.inc : input-referred noise 100 Hz to 10 kHz, microphone model's noise removed ----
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
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1
CL     out 0 2p

.include $ROOT/benches/rf_replica.inc

.include $ROOT/benches/feedback_noise.inc

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
* the noise copies take the replicas' values at this corner
let r1_ohm = v(rft)/1u
let r2_ohm = (v(rfr) - v(rft))/1u
let r3_ohm = v(r3r)/1u/6
alter @RR1N[resistance] = $&r1_ohm
alter @RR2N[resistance] = $&r2_ohm
alter @RR3N[resistance] = $&r3_ohm
if abs(out_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40
  ac dec 20 50 20k
  let h = v(out)/v(src)
  wrdata noise_gain.txt h
  noise v(out) VGATE dec 20 50 20k 1
  setplot noise1
  wrdata noise_out.txt all
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
