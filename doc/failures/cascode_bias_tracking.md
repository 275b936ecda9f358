# The cascode gate did not track M1's overdrive

**Seen:** with a 40 uA microphone at ss 1.62 V 0 C the cascode of M1 sat in triode and the
supply-to-output gain was -26.8 dB against -34 dB (psrr_range bench); at ff 1.98 V 70 C M1 kept
only 20 mV over its saturation voltage. The noise with a 40 uA microphone was 7.2 to 8.7 uV.

**Cause:** the cascode gate came from an NMOS follower one Vgs below VG, so M1's drain sat a fixed
threshold below its gate. The follower's Vgs is largest at ss and 0 C, where M1's saturation
voltage is smallest, and the reverse at ff and 70 C. The 0.72 V between VDD and MIC at ss was then
split the wrong way.

**Fix:** VPC comes from a 1:16 copy of M1 (gate on VG) mirrored out of a long lvt diode at 1/3.8
of the copy's W/L, so M1's drain sits about one overdrive below its source at every corner and
microphone current. The first copy, 1:48 with small mirrors, put its flicker noise on VPC and
raised the noise at ff to 6.6 uV; the 1:16 copy with 8 um x 8 um mirrors, M1 as two 8 um devices
in series at W/L 8, the cascode at W/L 40 and 4 um, and a servo tail of 35 pA in place of 70 pA
bring the noise with a 40 uA microphone to 5.1 to 5.7 uV and the supply gain with it to -35.3 dB
or better, extracted (psrr_range and noise_range benches, one run at each corner with both blocks
extracted). At ss with 40 uA the 0.72 V leaves M1 and the cascode about 140 and 80 mV over their
saturation voltages; the 100 mV for both that the design review asked for is not reached there.
