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

**Seen again, in the macro:** with pre_emphasis in the core, the same overflow stopped the first
operating point of the ac bench at typical, and the 40 uA point of the pre-emphasis noise bench and
the awake point of the pre-emphasis THD bench at ff, even with guesses on the arm's nets.

**Fix in the macro:** C_PE's varactor was replaced by PMOS gates in accumulation (their n-well,
sources and drains on VSS) of the same gate area, under the same MIM stack. The BSIM model has no
such expression; C_PE's curve over 0.75 to 1.05 V moves 2.8% (the varactor's 1 to 2.7%).
