# A 20 um long, 0.42 um wide NMOS stalled the slow-corner operating point

**Seen:** bias_gen alone had no DC solution at ss_1v62_0c. gmin stepping, source stepping and the
transient operating point all failed, though each device alone simulated normally.

**Cause:** the servo-tail and soft-release sinks were nfet_01v8 at W = 0.42 um, L = 20 um. This
geometry sits at the edge of the kit's model bins, and Newton's method did not converge through it.
Removing both devices, or shortening them to 10 um, let the point converge.

**Fix:** each is now two 10 um devices in series, with the same W/L.
