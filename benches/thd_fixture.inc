* ---- thd_fixture.inc : THD at 1 kHz at the microphone's source, FFT of OUT over whole cycles -------
* The including deck sets pe_mode (0 flat, 1 the pre-emphasis arm closed once READY rises), and
* either vin_rms, the tone at the source, with out_rms = 0, or out_rms, the tone wanted at OUT: the
* source's tone is then set from the corner's own gain at 1 kHz, taken at the awake operating
* point before the transient.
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
VRDY   ready 0 pwl(0 0 1198u 0 1198.005u {vdd})
VPE    pe 0 {pe_mode*vdd}

* macro, microphone, load
XDUT   mic mic out vg vg vrefq vrefq vref iref en preset preset_b boost pe ready vdd 0 shoal_core
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
* clean sine of vin_rms at the source: the gate is driven by the inverse of the bench JFET's
* square law at a 0.9 V drain (vto -0.5 V, beta 0.8 mA/V2, lambda 0.01), so the source follows
* the target (bench only)
VTGT   tgt 0 sin(0.4 {vin_rms*sqrt(2)} 1k) ac 0
BGATE  gate 0 v = v(tgt) - 0.5 + sqrt(max(v(tgt), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgt)))))
CL     out 0 2p

* the levels that the control block reads (bench only)
VTRG   trg 0 {out_rms}
VSUP   sup 0 {vdd}

.include $ROOT/benches/nodeset.inc

* the vectors that the measurement reads, so the record stays small
.save v(out) v(vrefq) v(mic) v(src) i(VIM)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
let target = @vtrg[dc]
if target > 0
  * the awake operating point: supply up, sequencer released
  let vs = @vsup[dc]
  alter @VDD[pwl] = [ 0 $&vs 1 $&vs ]
  alter @VEN[pwl] = [ 0 $&vs 1 $&vs ]
  alter @VPR[pwl] = [ 0 0 1 0 ]
  alter @VPRB[pwl] = [ 0 $&vs 1 $&vs ]
  alter @VBO[pwl] = [ 0 0 1 0 ]
  alter @VRDY[pwl] = [ 0 $&vs 1 $&vs ]
  op
  let out_err_mv = 1e3*(v(out) - v(vrefq))
  let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
  echo "op_awake_out_err_mv = $&out_err_mv"
  echo "op_awake_i_m1_ua = $&i_m1_ua"
  if abs(out_err_mv) > 50 | i_m1_ua < 10 | i_m1_ua > 40
    echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
    quit 1
  end
  alter VTGT acmag=1
  ac lin 1 1k 1k
  let gain = mag(v(out)/v(src))
  let amplitude = target*sqrt(2)/gain
  let vin_rms_mv = 1e3*amplitude/sqrt(2)
  echo "vin_rms_mv = $&vin_rms_mv"
  * back to the ramp and the wake-up sequence
  alter VTGT acmag=0
  alter @VTGT[sin] = [ 0.4 $&amplitude 1k ]
  alter @VDD[pwl] = [ 0 0 50u $&vs ]
  alter @VEN[pwl] = [ 0 0 100u 0 100.005u $&vs ]
  alter @VPR[pwl] = [ 0 0 161u 0 161.005u $&vs 283u $&vs 283.005u 0 ]
  alter @VPRB[pwl] = [ 0 $&vs 161u $&vs 161.005u 0 283u 0 283.005u $&vs ]
  alter @VBO[pwl] = [ 0 0 161u 0 161.005u $&vs 954u $&vs 954.005u 0 ]
  alter @VRDY[pwl] = [ 0 0 1198u 0 1198.005u $&vs ]
end
* 10 ms: awake by 1.5 ms, the last 5 periods measured
tran 1u 10m 0 1u uic
let out = v(out)
wrdata thd_out.txt out
let out_err_mv = 1e3*(v(out)[length(v(out))-1] - v(vrefq)[length(v(vrefq))-1])
echo "op_out_err_mv = $&out_err_mv"
.endc
