shoal-sense pe_ac: the pre-emphasis mode's response against the flat one, microphone's source to OUT
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supplies and references
VDD    vdd 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* sequencer released: EN and READY high, BOOST and PRESET low; PE low, raised for the mode
VEN    en 0 {vdd}
VPR    preset 0 0
VPRB   preset_b 0 {vdd}
VBO    boost 0 0
VRDY   ready 0 {vdd}
VPE    pe 0 0

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost pe ready vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1
CL     out 0 2p

.include $ROOT/benches/rf_replica.inc

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each operating point: OUT within 50 mV of VREFQ and 10 uA < I(M1) < 40 uA, else no figure
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv_flat = $&out_err_mv"
echo "op_i_m1_ua_flat = $&i_m1_ua"
if abs(out_err_mv) > 50 | i_m1_ua < 10 | i_m1_ua > 40
  echo "op assertion failed with the arm open: OUT - VREFQ or I(M1) out of range"
  quit 1
end
let vdd_dc = v(vdd)
set vdd_dc = "$&vdd_dc"
ac dec 40 1 100meg
let h = v(out)/v(src)
wrdata ac_flat.txt h

* the arm closed
alter VPE dc = $vdd_dc
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
let gain_rf_db = 20*log10(v(rfr)/1u/20k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
echo "gain_rf_db = $&gain_rf_db" > pe_ac_ref.txt
echo "op_out_err_mv = $&out_err_mv" >> pe_ac_ref.txt
if abs(out_err_mv) > 50 | i_m1_ua < 10 | i_m1_ua > 40
  echo "op assertion failed with the arm closed: OUT - VREFQ or I(M1) out of range"
  quit 1
end
ac dec 40 1 100meg
let h = v(out)/v(src)
wrdata ac_pe.txt h
.endc
.end
