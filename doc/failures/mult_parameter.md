# The kit's mult parameter does not multiply devices

**Seen:** the servo tail came out at 3.2 nA instead of 70 pA. C_int's two stacked MIM layers
gave 40 pF instead of 80 pF.

**Cause:** the kit's subcircuits take `mult` only into their mismatch expressions, and the inner
device ignores it. ngspice multiplies a subcircuit instance by `m`.

**Fix:** every multiplied device and capacitor uses `m=`. Note that copies made with `m` share one
mismatch draw.
