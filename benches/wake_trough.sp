shoal-sense wake_trough: wake-up with the tone's trough after the release, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* EN rises at 200 us, through a kit buffer, after the supply ramp with EN low
VENS   ens 0 pwl(0 0 200u 0 200.005u {vdd})
XDEN   ens en vio 0 logic_driver

* microphone with a 1 kHz tone of 1 mV rms at the source (gate 1.52 mV peak through the
* follower's 0.93)
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 sin(0.058 1.52m 1k 0 0 {tone_phase})

* the source's negative peak 0.1 ms after BOOST falls (clock edge 29 after EN, 1.0834 ms): the
* release error then has the sign of the servo's own drift after the release
.param tone_phase=205

.include $ROOT/benches/wake_fixture.inc
.end
