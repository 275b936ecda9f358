shoal-sense psrr: supply-to-output gain, 100 Hz to 1 MHz, 1 kHz and 26 MHz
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
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058
CL     out 0 2p

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40
  ac dec 40 10 100meg
  let h = v(out)/v(vdd)
  wrdata psrr_out.txt h
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
.end
