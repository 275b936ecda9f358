# The small-signal benches found the locked-up state at a crossed corner

**Seen:** at sf 1.8 V 27 C the ac bench printed no figure: its operating point had VG at VDD, M1
off and MIC at 0.14 V, the locked-up DC solution of R3, while the schematic of the same circuit
found the awake state.

**Cause:** benches/nodeset.inc fits each node's guess as a quadratic in the supply through the
three locked corners, which have distinct supplies. At a crossing of another process at the same
supply the guesses for the amplifiers' tail nodes were off by 0.13 V; Newton's method did not
converge from them, and gmin stepping walked to the locked state.

**Fix:** `make crossed-corners` runs each crossing on a copy of the project whose guesses are that
crossing's own solution (scripts/make_nodeset.py --corner), and the benches' operating-point
checks still refuse a locked state. Every crossing then finds the awake state (record
doc/records/crossed_corners.md).
