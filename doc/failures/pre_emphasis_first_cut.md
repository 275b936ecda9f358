# The pre-emphasis mode's first cut failed its clean-clone run

**Seen:** with the mode in the core (commit added28: Rf as two strips tapped in the middle, the
pre_emphasis cell, the PE pin), the clean-clone `.ci/run` failed: the wake-up with a 10 uA
microphone at tt held OUT at 3.28 V, and the THD bench at ss at -0.96 V, from their first steps; 3
of 30 psrr and 1 of 30 ac mismatch samples at tt found an operating point with OUT about 0.2 V low
and M1 at 13.8 uA; the 26 MHz rectification case rose from 0.35 to 20.7 uV at tt (7.6 uV in a run
without pre_emphasis in the core, and no change with the arm's R3 off TAP, the follower's input off
VREFQ, its hold tail off, or its bias off).

**Cause:** the first two are false solutions that the operating point and the start-up transient
reach: the kit's res_xhigh_po body turns negative at tens of volts (note on the feedback's short
units), and the channel has partly locked DC states (design review R3, R20). Longer strips, C_PE
emptied in power-down and guesses on the idle macro's feedback nets did not remove them all. The
rectification path is not found.

**Fix:** none yet. The mode was taken out of the core (commit 39cdcba) and stays on the pending
list; the next cut needs defined states for TAP and the arm's nets through start-up and in every
operating point, and the rectification path found.
