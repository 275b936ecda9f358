# mic_source layout: the regulated cascode's first two cuts

**Seen:** the first extraction of the redrawn block failed LVS with ND in three pieces; the first
full sign-off then failed DRC with 17 licon.2 errors, in KLayout and in Magic alike.

**Cause:** the ND track still started at XMND's gate, left of which the level shift's sink
XMNXA..XMNXD had been placed, so their gates were not on it. XMNXA (1 um wide) and XMNO (4 um)
shared a guard-ring column with XMND (8 um), and the ring contacts of devices of different widths
do not line up.

**Fix:** the ND track starts at XMNXD's gate, and XMNXA and XMNO stand 0.43 um clear of XMND with
rings of their own. DRC and LVS then passed (layout/mic_source.tcl).

**Later, with the cascodes on wells of their own and VPC's capacitor doubled:** the first full
sign-off failed DRC. The new column of capacitor stacks had its m3 plate 0.37 um from the preset
gate's m3 drops (1.2 um needed, 1.34 um beside the capacitor) and its top plate 0.86 um from the
other column's m4 strip (1.34 um needed). The two columns moved to 184.9 and 218.25 um.
