mic_source supply: |d I(MIC) / d VDD| at 1 kHz and 20 uA, MIC held at 0.9 V, VG held by C_int alone
.include $ROOT/cells/mic_source.spice

* supply with the small signal, microphone node held, servo released, preset off
VDD    vdd 0 {vdd} ac 1
VMIC   mic 0 0.9
VPD    pd 0 0
VPR    preset 0 0
VPRB   preset_b 0 {vdd}

* block; IPR open, as bias_gen leaves it when PRESET is low
XDUT   mic vg vpc nf nf preset preset_b ipr pd vdd 0 mic_source

* bench stand-in for the servo: sets VDD - VG for 20 uA (10 mV per nA of error) through a
* transconductance behind a 1e9 s low-pass, so at 1 kHz VG is held by C_int and its parasitics only
BSVIN  svin 0 V = v(vdd) - v(vg) - 0.7 - 1e7*(20u - i(VMIC))
RSV    svin sv 1e9
CSV    sv 0 1
BSV    0 vg I = 1e-3*v(sv)
.nodeset v(vg)={vdd - 0.7}

.control
set num_threads=1
op
let i_mic_ua = 1e6*i(VMIC)
let vsg_v = v(vdd) - v(vg)
echo "op_i_mic_ua = $&i_mic_ua"
echo "op_vsg_v = $&vsg_v"
if i_mic_ua > 19.9 & i_mic_ua < 20.1
  ac lin 1 1k 1k
  let s = 1e9*mag(i(VMIC))
  let vg_track = mag(v(vg))
  echo "mic_supply_na_per_v = $&s"
  echo "vg_track = $&vg_track"
else
  echo "op assertion failed: I(MIC) is not 20 uA"
  quit 1
end
.endc
.end
