* ---- rect_fixture.inc : core, drivers and record of the rectification benches --------------------
* The including deck gives VDD (node vdd), with its disturbance starting at 5 us, the microphone
* and its gate drive (nodes micd, src, with an ac source on the drive), and sets rect_step, the
* transient's largest step.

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

* macro, microphone's drain current probe, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost vdd 0 shoal_core
VIM    mic micd 0
CL     out 0 2p

.include $ROOT/benches/nodeset.inc
.save v(out) v(vdd) v(src) v(vrefq) v(mic) i(VIM)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
* operating point: OUT within 50 mV of VREFQ and M1 carrying the microphone's 10 to 40 uA, else
* no figure
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
if abs(out_err_mv) < 50 & i_m1_ua > 9 & i_m1_ua < 41
  * the corner's own gain from the microphone's source, to refer the shift to the input
  ac lin 1 1k 1k
  let gain_db = db(mag(v(out)/v(src)))
  echo "gain_db = $&gain_db" > rect_ref.txt
  * a constant envelope from 5 us; OUT's mean before it and over whole carrier periods after
  * 25 us, once the sense loop and its bias nodes have settled
  tran $rect_step 45u 0 $rect_step
  wrdata rect_out.txt v(out) v(vdd)
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
