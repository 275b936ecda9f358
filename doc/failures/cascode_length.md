# A short cascode let the supply into M1's current

**Seen:** supply-to-output gain at 1 kHz of -37.8 dB at typical.

**Cause:** the 0.5 um cascode of M1 had a gm/gds of 18, and M1 sat 0.11 V from triode with
gds1 of 3.3 uS. The output conductance at MIC was 0.18 uS, so 1 V on VDD moved the microphone
supply by 0.16 uA.

**Fix:** a 2 um cascode and an 8 um M1, together with the cascode bias that tracks VG (see the
note on the cascode bias). The supply gain at 1 kHz is -56.4 dB at typical
in the sign-off run of 2026-12-19 whose figures the README lists.
