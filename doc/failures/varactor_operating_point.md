# cap_var_lvt's cosh overflowed in a repeated operating point

**Seen:** in the pre_emphasis impedance bench, an operating point computed after a change of TAP's
source (by 150, 50 or even 10 mV at ff) stopped with `Error: 1141.43 out of range for cosh` in
the varactor's charge expression, fell back to gmin stepping and converged; the run still counts
as failed, since any ngspice error voids it. A point recomputed after BOOST was switched in
failed the same way at typical.

**Cause:** the kit's varactor writes its charge with log(cosh((V - Vt)/0.22 V)); a Newton step
started from the previous solution put hundreds of volts across it for one iteration, and cosh
overflows past an argument of about 710.

**Fix:** each C-V point starts from a fresh circuit (`reset`, then `alter`) with operating-point
guesses for the arm's nodes; the follower's offsets are read from the transient, not from
operating points.
