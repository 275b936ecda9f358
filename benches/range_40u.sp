shoal-sense range_40u: wake-up with a 40 uA microphone, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* EN rises at 200 us, through a kit buffer, after the supply ramp with EN low
VENS   ens 0 pwl(0 0 200u 0 200.005u {vdd})
XDEN   ens en vio 0 logic_driver

* the source carries 0.8 V (40 uA) with a 1 kHz tone of 1 mV rms peaking at OUT when BOOST
* falls; the gate is driven by the inverse of the JFET's square law at a 0.9 V drain (bench only)
XMIC   micd gate src 0 jfet_mic_high
VTGT   tgt 0 sin(0.8 1.414m 1k 0 0 60)
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.include $ROOT/benches/wake_fixture.inc
.end
