# Benches that started from the locked state

**Seen:** the pd bench's awake macro, at ss with the extracted blocks, started with VG at VDD and
OUT 51 mV off VREFQ, so the measurement refused it; a first rectification deck with two macros on
one supply (20 and 40 uA microphones) started both with OUT about 315 mV off VREFQ and M1 at
12 uA at ff.

**Cause:** the core has a second, locked DC solution (design review R3). The pd deck gave the
awake macro only five hand-copied guesses; ngspice fell back on gmin stepping and landed on the
locked state. In the two-macro deck the second macro had only a few guesses, and the joint solve
pulled both into it.

**Fix:** make_nodeset.py writes the small-signal benches' guesses for the pd bench's awake macro
too (benches/nodeset_awake.inc), with VG held by .ic through the operating point, as C_int holds
it in operation. The rectification decks carry one macro each, the 40 uA microphone in decks of
its own (rect_26m_hi, rect_2m_hi). Both refuse a figure when the operating point is not awake.
