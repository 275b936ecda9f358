shoal-sense rect_2m_hi: rectified supply interference, 2 MHz square of 40 mVpp on VDD, 40 uA microphone
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* a square with 1 ns edges, as from a clock tree or a charge pump, from 5 us; the second source
* holds the sum at zero before it, so that VDD's mean does not step
VDD    vdd vsq dc {vdd}
VSQ    vsq vofs pulse(-0.02 0.02 5u 1n 1n 249n 500n)
VOFS   vofs 0 pulse(0.02 0 5u 1n 1n 1 2)

* a 40 uA microphone: the source sits at 0.8 V, its gate driven by the inverse of the JFET's
* square law at a 0.9 V drain (bench only)
XMIC   micd gate src 0 jfet_mic_high
VTGT   tgt 0 0.8 ac 1
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.control
set rect_step=5n
.endc
.include $ROOT/benches/rect_fixture.inc
.end
