shoal-sense model: the boosted servo released with a 1 kHz tone at the microphone's source
.include $ROOT/benches/parts.inc
.include $RUN/model_card.inc
.options reltol=1e-6 abstol=1e-15 vntol=1e-12

* supply, sequencer's boost released at 5 ms through a flip-flop's edge
VDD    vdd 0 {vdd}
VBST   boost 0 pwl(0 {vdd} 5m {vdd} 5.000005m 0)

* macro, microphone, load
NDUT   mic out vdd 0 boost shoal_card
XMIC   mic gate src 0 jfet_mic
* clean sine at the source, as in the THD bench
VTGT   tgt 0 sin(0.4 {amplitude} 1k 0 0 {phase})
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgt)))))
CL     out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* 40 ms after the release: the released servo's time constant is near 17 ms
tran 2u 45m 0 2u
wrdata release_out.txt v(out)
.endc
.end
