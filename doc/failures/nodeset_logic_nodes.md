# Guesses on pre_emphasis's logic put the mode's operating point on a wrong state

**Seen:** at ff the pre-emphasis benches' operating point with the arm closed read OUT 320 mV below
VREFQ and M1 at 12 uA, with 10 and with 40 uA microphones alike; the flat mode was right.

**Cause:** benches/nodeset.inc is fitted through the flat ac bench's solutions, so it held the
arm's switch drive, the follower's enables and its tail at their flat-mode levels; released, they
flipped in one Newton step and the core landed on a wrong solution.

**Fix:** scripts/make_nodeset.py guesses only the arm's two nets of pre_emphasis (N3 and PL, at
VREFQ in both modes) and lets the logic and the follower solve from the pins.
