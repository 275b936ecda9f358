shoal-sense rect_26m_hi: rectified supply interference, 26 MHz carrier of 300 mVpp on VDD, 40 uA microphone
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* the carrier, as from a radio beside the macro, from 5 us
VDD    vdd 0 dc {vdd} sin({vdd} 0.15 26meg 5u 0 0)

* a 40 uA microphone: the source sits at 0.8 V, its gate driven by the inverse of the JFET's
* square law at a 0.9 V drain (bench only)
XMIC   micd gate src 0 jfet_mic_high
VTGT   tgt 0 0.8 ac 1
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgt)))))

.control
set rect_step=1n
.endc
.include $ROOT/benches/rect_fixture.inc
.end
