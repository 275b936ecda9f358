shoal-sense thd: 50 mV rms at 1 kHz at the microphone's source, FFT of OUT over whole cycles
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supply ramp, then a wake-up sequence from bench sources (the sequencer's timing, 30.5 us cycles)
VDD    vdd 0 pwl(0 0 50u {vdd})
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k
VEN    en 0 pwl(0 0 100u 0 100.005u {vdd})
VPR    preset 0 pwl(0 0 161u 0 161.005u {vdd} 283u {vdd} 283.005u 0)
VPRB   preset_b 0 pwl(0 {vdd} 161u {vdd} 161.005u 0 283u 0 283.005u {vdd})
VBO    boost 0 pwl(0 0 161u 0 161.005u {vdd} 954u {vdd} 954.005u 0)

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
* clean 50 mV rms sine at the source: the gate is driven by the inverse of the bench JFET's
* square law at a 0.9 V drain (vto -0.5 V, beta 0.8 mA/V2, lambda 0.01), so the source follows
* the target (bench only)
VTGT   tgt 0 sin(0.4 0.0707107 1k)
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgt)))))
CL     out 0 2p

* the vectors that the measurement reads, so the record stays small
.save v(out) v(vrefq)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
* 10 ms: awake by 1.5 ms, the last 5 periods measured
tran 1u 10m 0 1u uic
let out = v(out)
wrdata thd_out.txt out
let out_err_mv = 1e3*(v(out)[length(v(out))-1] - v(vrefq)[length(v(vrefq))-1])
echo "op_out_err_mv = $&out_err_mv"
.endc
.end
