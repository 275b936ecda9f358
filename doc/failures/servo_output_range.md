# Servo output could not lift VG after the preset

**Seen:** at ff_1v98_70c the small-signal operating point settled with OUT 550 mV below VREFQ,
I(M1) near 12 uA and VG stuck near 1.04 V.

**Cause:** the first servo_ota had a PMOS input pair with an NMOS mirror load. Its output can rise
only to about the tail node, OUT plus one Vsg. With OUT low (M1 too strong, as after the preset)
the servo could not raise VG to the 1.22 V that 20 uA needs at ff.

**Fix:** an NMOS input pair with a PMOS mirror load. VG now rises close to VDD when OUT sits low,
and still falls to about 0.5 V. The pair's small W/L keeps the tail low for that.
