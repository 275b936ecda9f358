# Twice the first stage's current took the tail filter's headroom at ss

**Seen:** for the pre-emphasis mode's noise at ff with 40 uA, sense_amp's first stage was given
500 nA of IB1 (a 4 uA tail) in place of 250 nA: the mode's worst noise fell from about 6.1 to
5.81 uV, but the flat supply gain at ss rose to -30.7 dB at 1 MHz (limit -34 dB) and the mode's to
-32.2 dB, and the sense loop's margin at ff fell from 68 to 58 deg.

**Cause:** the tail group sits behind the 5 kOhm filter resistor with about 0.19 V to spare at ss
1.62 V 0 C; twice the current doubles the filter's drop and halves the filter's benefit, and the
tail source leaves saturation.

**Fix:** not adopted: IB1 stays at 250 nA.
