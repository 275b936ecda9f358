# BOOST's rising edge pulled every mirrored bias down

**Seen:** at the start of each wake-up, when BOOST rises with PRESET, IREF fell by 137 mV (wake
bench cut to 0.5 ms, typical corner, schematics), and every current mirrored from it collapsed
for about 20 us while 50 nA recharged the node.

**Cause:** the boost branch's gate node VB keeps 2 pF (XCB) for the soft release, which its 2 nA
sink discharges to VSS after every release. BOOST's switch joined VB to IREF, whose 3.2 pF
coupling capacitor then shared its charge with VB's.

**Fix:** the switch joins VB to a diode of its own (XMDB, the reference diode's size), fed by a
50 nA copy from the cascode generator's PMOS diode (XMK5). The charge is shared there, the boost
current comes up over the same 20 us, and IREF moves 0.013 mV in the same run. The soft release
is unchanged: VB still ramps down through its 2 nA sink once BOOST falls.
