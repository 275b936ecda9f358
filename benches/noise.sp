shoal-sense noise: input-referred noise 100 Hz to 10 kHz, microphone model's noise removed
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
VGATE  gate 0 0.058 ac 1
CL     out 0 2p

* Rf replica for its value at this corner: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

* Rf's thermal noise: the kit's res_xhigh_po body is a behavioural resistor and is silent in
* .noise, so the noise current of an equal ideal resistor is copied across Rf (bench only)
RRFN   rfn 0 80k
VRFN   rfn 0 0
FRFN   out mic VRFN 1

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
let rf_ohm = v(rfr)/1u
alter @RRFN[resistance] = $&rf_ohm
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
.end
