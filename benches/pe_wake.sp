shoal-sense pe_wake: wake-up in the pre-emphasis mode, then PE toggled on a full-scale tone's peak
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* EN rises at 200 us, through a kit buffer, after the supply ramp with EN low
VENS   ens 0 pwl(0 0 200u 0 200.005u {vdd})
XDEN   ens en vio 0 logic_driver

* PE high from the start, through a kit buffer from the host's supply; it falls at 3.5056 ms and
* rises at 5.5834 ms, each on a trough of the full-scale tone at OUT (the mode leads the source
* by about 28 deg at 1 kHz, the flat mode follows it)
VPES   pes 0 pwl(0 {vdd} 3.5056m {vdd} 3.505605m 0 5.5834m 0 5.583405m {vdd})
XDPE   pes pe vio 0 logic_driver

* microphone: a 1 kHz tone of 1 mV rms at the source through the wake-up (peaking as BOOST falls,
* 1.0834 ms), joined at 3.3334 ms, a zero crossing, by 38 mV rms more, in phase: 39 mV rms, the
* mode's full scale (200 mV rms at OUT) at the typical corner. The gate is driven by the inverse
* of the JFET's square law at a 0.9 V drain (bench only).
XMIC   micd gate src 0 jfet_mic
VTGT   tgt tgf sin(0.4 1.414m 1k 0 0 60)
VTGF   tgf 0 sin(0 53.7m 1k 3.3334m 0 180)
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgt)))))

.include $ROOT/benches/wake_circuit.inc

* the vectors that the measurement reads, so the record stays small
.save v(en) v(pe) v(ready) v(out) v(src) v(vdd) i(VDD) i(VIM) v(xdut.vrefq) v(rfr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
tran 0.5u 7.66m 0 1u uic
let en = v(en)
let pe = v(pe)
let ready = v(ready)
let out = v(out)
let src = v(src)
let i_vdd = -i(VDD)
let i_mic = i(VIM)
let vrefq = v(xdut.vrefq)
wrdata pe_wake_out.txt en pe ready out src vdd i_vdd i_mic vrefq
echo "t_tone_step = 3.3334e-3" > pe_wake_ref.txt
.endc
.end
