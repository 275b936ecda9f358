* ---- rect_fixture.inc : core, drivers and record of the rectification benches --------------------
* The including deck gives VDD (node vdd), with its disturbance starting at 5 us, and sets
* rect_step, the transient's largest step.

* quiet references and the host's own logic supply
VIO    vio 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* EN through a kit buffer on the host's supply; the sequencer's outputs, released, through kit
* buffers on the macro's own VDD, as its flops drive them
VENS   ens 0 {vdd}
XDEN   ens en vio 0 logic_driver
XDPR   0 preset vdd 0 logic_driver
XDPRB  vdd preset_b vdd 0 logic_driver
XDBO   0 boost vdd 0 logic_driver
CWPR   preset   0 20f
CWPRB  preset_b 0 20f
CWBO   boost    0 20f

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1
CL     out 0 2p

* a second macro on the same supply with a 40 uA microphone, whose figures are printed beside
* the nominal ones; references and drivers of its own, so the two share only VDD; its gate is
* driven by the inverse of the JFET's square law (bench only)
XDUTH  mich mich outh vgh vgh vrefqh vrefqh vrefh irefh enh preseth preset_bh boosth vdd 0 shoal_core
IIREFH 0 irefh 50n
RREFH  vrefs vrefh 10k
XDENH  ens enh vio 0 logic_driver
XDPRH  0 preseth vdd 0 logic_driver
XDPRBH vdd preset_bh vdd 0 logic_driver
XDBOH  0 boosth vdd 0 logic_driver
CWPRH  preseth   0 20f
CWPRBH preset_bh 0 20f
CWBOH  boosth    0 20f
VIMH   mich micdh 0
XMICH  micdh gateh srch 0 jfet_mic_high
VTGTH  tgth 0 0.8 ac 1
BGATEH gateh 0 v = v(tgth) - 0.5 + sqrt(max(v(tgth), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgth)))))
CLH    outh 0 2p

.include $ROOT/benches/nodeset.inc
.nodeset v(vgh)={vdd - 1.0} v(outh)=0.9 v(mich)=0.9 v(vrefqh)=0.9 v(srch)=0.8
.save v(out) v(vdd) v(src) v(vrefq) v(mic) i(VIM) v(outh) v(srch) v(vrefqh) v(mich) i(VIMH)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
* operating points: OUT within 50 mV of VREFQ and M1 carrying the microphone's current, else no
* figure
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
let out_err_hi_mv = 1e3*(v(outh) - v(vrefqh))
let i_m1_hi_ua = 1e6*(i(VIMH) + (v(outh) - v(mich))/80k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
echo "op_out_err_hi_mv = $&out_err_hi_mv"
echo "op_i_m1_hi_ua = $&i_m1_hi_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40 & abs(out_err_hi_mv) < 50 & i_m1_hi_ua > 39 & i_m1_hi_ua < 41
  * each macro's own gain from its microphone's source, to refer its shift to the input
  ac lin 1 1k 1k
  let gain_db = db(mag(v(out)/v(src)))
  let gain_hi_db = db(mag(v(outh)/v(srch)))
  echo "gain_db = $&gain_db" > rect_ref.txt
  echo "gain_hi_db = $&gain_hi_db" >> rect_ref.txt
  * a constant envelope from 5 us; OUT's mean before it and over whole carrier periods after
  * 25 us, once the sense loop and its bias nodes have settled
  tran $rect_step 45u 0 $rect_step
  wrdata rect_out.txt v(out) v(vdd) v(outh)
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
