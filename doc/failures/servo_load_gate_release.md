# The servo's mirror-load gate recharged after the release and moved the bias

**Seen:** with the source's trough 0.1 ms after BOOST falls (`wake_trough`), the bias left the 1%
band after the release, peaked at +1.15% (ss) and +1.01% (tt) 2 to 3 ms after EN, and came back
within 1% only 5.16 ms (ss) and 2.58 ms (tt) after EN, judged against the released core's
operating point (`signoff sim signoff/shoal_sense.toml wake_trough --corner ...` on commit
7fd01df). The wake bench had passed: its tone phase gave a release error of the other sign, and
it took the bias over the last periods of a 3.5 ms record, still about 1% off and moving, as the
final value.

**Cause:** servo_ota's mirror-load gate DA carried XCPA, 0.2 pF to VDD. DA rises from about 0.5 V
while boosted to about 0.95 V at the 35 pA tail, and the last part of that rise comes after the
boosted loop has let go, since the boost tail's residual decays over milliseconds. The diode XMPA
supplies the charge and XMPB copies it into VG: about 50 fC, 0.6 mV on C_int, which lifts OUT by
about 0.6% until the released servo takes it back with its time constant of about 17 ms.

**Fix:** XCPA at 50 fF. The same runs at every corner with both tone phases, on copies of the
tree: at 20 fF the mean of the two phases' errors over the first period after READY sat 0.07 to
0.15% low (the wake bench's phase read -0.71% at ss), since the rest of the release pulls the
other way; at 50 fF the two phases are symmetric within 0.1% (wake_trough +0.51, +0.53, +0.44% and wake -0.52, -0.63, -0.44% over the
first period after READY at tt, ss, ff), and both rows settle within 0.91 ms. The supply rows
moved by 0.03 dB or less. With so small a capacitor, returning it to VSS no longer shows in the
supply gain, so that planted fault stands as a listed miss and the same slip is planted on
ref_buf's tail mirror.
