# The arm's open PMOS switch coupled VDD into TAP

**Seen:** with pre_emphasis in the core, the flat mode's worst supply gain at ff fell from -39.4 dB
(the core without the arm) to -35.7 dB at 1 MHz.

**Cause:** the open switch PMOS has its gate at VDD and about 40 fF of overlap on N3, and with the
arm open N3 reaches TAP through R3 alone, so VDD's ripple went straight into the T-network.

**Fix:** the PMOS's gate driver sits on a supply of its own behind 80 kOhm and 43 pF (corner
46 kHz): -38.1 dB at ff. The filter's first resistor, a res_xhigh_po strip of 320 kOhm, was
replaced by a res_high_po one, as sense_amp's Rz was, after the typical wake-up with PE high
stopped on its first steps (its time step too small) with it in place.
