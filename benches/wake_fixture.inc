* ---- wake_fixture.inc : the wake-up benches' circuit and record ---------------------------------
* The including deck gives EN and PE (nodes en, pe) and the microphone's gate drive (nodes gate,
* src).
.include $ROOT/benches/wake_circuit.inc

* the vectors that the measurement reads, so the record stays small
.save v(en) v(ready) v(out) v(src) v(vdd) i(VDD) i(VIM) v(xdut.vrefq) v(rfr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
tran 0.5u 3.5m 0 1u uic
let en = v(en)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata wake_out.txt en ready out src vdd i_vdd i_mic vrefq
let rf_end = v(rfr)[length(v(rfr))-1]
let gain_rf_db = 20*log10(rf_end/1u/20k)
echo "gain_rf_db = $&gain_rf_db" > wake_ref.txt
.endc
