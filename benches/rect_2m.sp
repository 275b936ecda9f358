shoal-sense rect_2m: rectified supply interference, 2 MHz square of 40 mVpp on VDD
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* a square with 1 ns edges, as from a clock tree or a charge pump, from 5 us; the second source
* holds the sum at zero before it, so that VDD's mean does not step
VDD    vdd vsq dc {vdd}
VSQ    vsq vofs pulse(-0.02 0.02 5u 1n 1n 249n 500n)
VOFS   vofs 0 pulse(0.02 0 5u 1n 1n 1 2)

* the nominal microphone
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1

.control
set rect_step=5n
.endc
.include $ROOT/benches/rect_fixture.inc
.end
