# The settled bias solved beside the unpowered macro fell on the locked state

**Seen:** a copy of the released core was placed in the wake-up deck and its operating point
solved before the transient, as the settled bias. At ff it read OUT 313 mV below VREFQ with the
microphone at 6.5 uA, after gmin stepping; with the macro's supply held at its level and EN low
in that operating point, tt and ss did the same; with zero guesses on the macro's own nets, ss.
A first try with guesses on the woken macro's nets started the wake-up from them.

**Cause:** the unpowered macro's nets stop the direct Newton solution, and gmin stepping leaves
the guesses behind and lands on the locked state of design review R3. Under the transient's uic a
guess is also a starting value, so the woken macro's nets cannot carry guesses.

**Fix:** the released core's operating point is a deck of its own (`benches/settled.sp`, the
small-signal benches' circuit), which `python/shoal_wake.py` runs before each wake-up deck at the
same corner; the measurement gives no figure unless that core is live and carries the wake-up's
microphone current.
