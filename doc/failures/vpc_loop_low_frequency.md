# The cascode gate's loop bench read a second loop at 1 Hz

**Seen:** the first run of the vpc_loop bench on the schematic at typical gave the return ratio
at 1 Hz as 59 dB at 177 deg with 40 uA (47 dB at 179 deg with 50 uA), against 42 dB near 0 deg
from 3 Hz up, and the margin reader refused it ("loop gain starts at 177.2 deg").

**Cause:** with the bench servo's 1e9 s low-pass, VG is held at low frequency only by C_int and
pA of leakage: the off preset gate XSN/XSP joins it to IPR, which the replica cascode XMRC
moves with VPC. Below a few hertz that path closes a second, slow loop through M1's current
around the break point.

**Fix:** the sweep starts at 10 Hz, a decade and a half below the loop's dominant pole and
three below its crossover; the phase there is within 2 deg of zero at every corner and current.
