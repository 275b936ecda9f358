# sense_amp layout: N1 shorted to OUT by two m3 drops

**Seen:** the first extraction of the drawn sense amplifier had 15 nets for the schematic's 16; LVS
found port OUT carrying N1's devices (XM2's drain, XM4A's drain, XM6's gate and Rz).

**Cause:** XM6's drain drop to the OUT track and an input-pair drain drop to the N1 track were both
drawn in m3 at x of about 42.2 and 42.4 um, and their spans overlapped between the two tracks.

**Fix:** XM6's drain drop moved to its other drain finger (x 21.8 um), clear of every pair drop.
