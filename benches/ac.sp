shoal-sense ac: gain from the microphone's source to OUT, -3 dB points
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

* Rf replica for the expected gain: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* operating point: OUT within 50 mV of VREFQ and 10 uA < I(M1) < 40 uA, else no figure
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
let gain_rf_db = 20*log10(v(rfr)/1u/20k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
echo "gain_rf_db = $&gain_rf_db"
echo "gain_rf_db = $&gain_rf_db" > ac_ref.txt
echo "op_out_err_mv = $&out_err_mv" >> ac_ref.txt
if abs(out_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40
  ac dec 40 1 100meg
  let h = v(out)/v(src)
  wrdata ac_out.txt h
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
.end
