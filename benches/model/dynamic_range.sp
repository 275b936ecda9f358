shoal-sense model: a 1 kHz tone at the microphone's source, for the dynamic range
.include $ROOT/benches/parts.inc
.include $RUN/model_card.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-12

* supply, macro, microphone, load
VDD    vdd 0 {vdd}
NDUT   mic out vdd 0 0 shoal_card
XMIC   mic gate src 0 jfet_mic
* clean sine at the source: the gate is driven by the inverse of the bench JFET's square law at
* a 0.9 V drain, as in the THD bench
VTGT   tgt 0 sin(0.4 {amplitude} 1k)
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgt)))))
CL     out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* 40 ms: the servo's corner near 10 Hz settles its start in about 30 ms
tran 1u 40m 0 1u
wrdata dynamic_range_out.txt v(out) v(src)
.endc
.end
