shoal-sense rect_26m: rectified supply interference, 26 MHz carrier of 300 mVpp on VDD
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* the carrier, as from a radio beside the macro, from 5 us
VDD    vdd 0 dc {vdd} sin({vdd} 0.15 26meg 5u 0 0)

* the nominal microphone
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1

.control
set rect_step=1n
.endc
.include $ROOT/benches/rect_fixture.inc
.end
