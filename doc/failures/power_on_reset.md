# The sequencer skipped the preset with EN tied high at power-up

**Seen:** with EN high from t = 0 while VDD ramped from zero in 50 us, and the counter's flops
powered up at count 5 with the synchroniser set, PRESET never rose at tt_1v80_27c. READY rose
0.67 ms after VDD reached its level, OUT settled 193 mV off VREFQ and the 1 kHz gain read
41.1 dB against 12.04 dB for the corner's Rf.

**Cause:** the sequencer's flops were reset only by EN low. From a count of 4 to 26 the preset is
never asserted, so C_int, which had carried VG up with VDD, left M1 off and the channel stayed in
the locked state of design review finding R3. No EN edge ever came to recover it.

**Fix:** a power-on reset cell (`cells/por.spice`) holds the sequencer's new RST_N input low
through the ramp and until a 1 pF capacitor has been discharged by a copy of IREF, 40 to 140 us
after IREF is up. RST_N and EN together drive the flops' asynchronous reset. With the same start,
the counter is cleared during the ramp and PRESET lasts its 4 cycles. The bias offset is then
3.0, 3.7 and 1.8 mV and the gain tracking 0.01, 0.15 and 0.003 dB at tt_1v80_27c, ss_1v62_0c and
ff_1v98_70c. The cell adds 3 to 4.4 nA to the power-down current.

**Run:** the wake_por bench (`benches/wake_por.sp`, measurement kind `por`), once as it stands
and once on a copy of the top whose sequencer RST_N is tied to VDD.
