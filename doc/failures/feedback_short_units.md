# The feedback resistor's short units stopped ngspice

**Seen:** with Rf as four 2.74 um res_xhigh_po units (R2 and R1 two each), operating points of the
macro (mismatch samples of the ac bench, the power-down bench at ff) stopped ngspice with "out of
range for ^" in a unit's body equation; the unit was the one beside TAP (extracted as X84, RF2M to
TAP).

**Cause:** the kit's res_xhigh_po body falls with the voltage across it, by the factor
1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), and Efac grows as the unit gets shorter. With the model's
Efac (0.147 per um for a 2.74 um unit) the factor turns negative at about 48 V across the body; one
Newton step put that much across the unit.

**Fix:** R2 and R1 are one strip each, 5.45 um long, which with the model's two heads a strip is the
four units' 80 kOhm (-0.02% at tt). The strip's Efac is 0.087 per um, so the factor's zero is at about
81 V. The layout is one array, D R2 R1 D.

**Seen after the fix:** the power-down bench's idle macro at ff still found a first solution with
TAP at 1.7e15 V and OUT at -0.9 V, though ngspice no longer stopped. In power-down C_PE's plate PL
had no DC path (the follower off, the switch open), so the arm's nets were set by leakage alone.
**Fix:** an NMOS from PL to VSS, gated by PD, empties C_PE in power-down.
