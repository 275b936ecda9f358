# Small-signal benches landed on the locked-up operating point

**Seen:** mismatch samples of the psrr bench reported OUT 80 to 200 mV below VREFQ with VG at
VDD and MIC near 0.15 V. At ff the boosted operating point of the loop bench did the same.

**Cause:** the locked-up state of design review finding R3 is a DC solution of its own. With a
guess on five nodes, Newton's method failed from the guess, and gmin stepping walked into the
locked state. A guess taken from the typical corner was too far from a slow-corner sample, and a
guess for the released servo was too far from the boosted one.

**Fix:** benches/nodeset.inc holds a guess for every node of the core. Each guess is the quadratic
in the supply through the three corners' nominal solutions, written by scripts/make_nodeset.py.
The boost path gets no guess. Every small-signal deck still checks |OUT - VREFQ| < 50 mV and
10 uA < I(M1) < 40 uA after each operating point, and prints no figure otherwise.
