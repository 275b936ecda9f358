# The uneven T-network overloaded the output stage

**Seen:** with R1 = 60 kOhm and R2 = 20 kOhm (the plan's uneven split, chosen for the mode's
noise), the mode's THD at 1 kHz with 200 mV rms at OUT and 1.62 V was -17 dB at typical, with
OUT's trough flattened at 0.555 V.

**Cause:** at 1 kHz the tap sits at R1 times the microphone's current, so OUT drives
(OUT - TAP)/R2: about 8 uA peak for 283 mV at OUT through 20 kOhm, more than the output stage's
6 uA of bias.

**Fix:** the even split, R1 = R2 = 40 kOhm (two units each), R3 = 6.67 kOhm and C_PE = 5 nF: about
5 uA peak, and -52.6 dB at typical, -50.1 dB at ss (pe_thd). The mode's noise gain is then 7 in
place of 5, which the noise repair has to meet.
