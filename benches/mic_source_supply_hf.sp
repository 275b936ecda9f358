mic_source supply_hf: worst |d I(MIC) / d VDD| from 10 to 50 kHz at 40 uA, MIC held at 0.9 V
.include $ROOT/cells/mic_source.spice

* supply with the small signal, microphone node held, servo released, preset off
VDD    vdd 0 {vdd} ac 1
VMIC   mic 0 0.9
VPD    pd 0 0
VPR    preset 0 0
VPRB   preset_b 0 {vdd}

* block, its loop closed (NF on the booster's gates); IPR open, as bias_gen leaves it
XDUT   mic vg vpc nf nf preset preset_b ipr pd vdd 0 mic_source

* bench stand-in for the servo: sets VDD - VG for 40 uA (10 mV per nA of error) through a
* transconductance behind a 1e9 s low-pass, so above 10 kHz VG is held by C_int and its parasitics only
BSVIN  svin 0 V = v(vdd) - v(vg) - 0.7 - 1e7*(40u - i(VMIC))
RSV    svin sv 1e9
CSV    sv 0 1
BSV    0 vg I = 1e-3*v(sv)
.nodeset v(vg)={vdd - 0.8}

.control
set num_threads=1
op
let i_mic_ua = 1e6*i(VMIC)
echo "op_i_mic_ua = $&i_mic_ua"
if i_mic_ua > 39.6 & i_mic_ua < 40.4
  ac dec 40 10k 50k
  let s = 1e9*mag(i(VMIC))
  let s_max = vecmax(s)
  let s_10k = s[0]
  let s_50k = s[length(s) - 1]
  echo "mic_supply_hf_na_per_v = $&s_max"
  echo "supply_10k_na_per_v = $&s_10k"
  echo "supply_50k_na_per_v = $&s_50k"
else
  echo "op assertion failed: I(MIC) is not 40 uA"
  quit 1
end
.endc
.end
