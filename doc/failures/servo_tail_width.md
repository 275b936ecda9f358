# A single wide device broke the servo's 90:1 tail ratio

**Seen:** the lower -3 dB point rose from 10 Hz to 49 Hz when the 90 unit devices of the servo's
tail reference diode were merged into one 90 um device.

**Cause:** the tail mirror runs in weak inversion at picoamperes, where a 1 um wide device and a
device with 9 um fingers have different threshold voltages (narrow-width effect). The ratio was
no longer 90:1.

**Fix:** the diode is one device of 90 fingers, each 1 um wide like the unit that it is mirrored
to, which keeps the ratio and gives the diode the mismatch of its whole area (copies made with m
share one draw). The ac bench gives 9.8 Hz at typical.
