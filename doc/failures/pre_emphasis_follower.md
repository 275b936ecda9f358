# The precharge follower's offset and its leakage into the closed arm

**Seen:** in the pre_emphasis block, with a W/L 1 NMOS mirror under the lvt pair, C_PE's plate
settled 5.3 mV below VREFQ in hold (0.5 uA of tail) and 1.5 mV below with boost, at typical;
closing the arm then stepped TAP by 5 mV. With the follower switched off by its tail alone, the
closed arm drew 15.5 nA from TAP at ff 70 C and its resistance at 1 kHz read 116 Ohm high. A 4 um
lvt output switch dropped 0.54 V at ss with boost and put the plate 7.8 mV low.

**Cause:** the mirror's diode held the pair's first drain at 0.55 V in hold while the output sat
at 0.9 V: the pair's drain-voltage mismatch, through DIBL, is an input offset. With the tail cut,
TAIL floated near the gates and the lvt pair, at Vsg = 0 at ff, leaked from PL through both
devices into the mirror, which the mirror copied back out of PL. The output switch had 0.72 V of
gate drive against a body-raised threshold.

**Fix:** the mirror is in two parts, each scaled to its tail (W/L 1/40 for the hold tail, 31/40
switched in with the boost tail), so that the pair's two drains sit within 0.1 V of each other in
hold and boost alike (they were 0.35 V apart in hold); the pair is 4 um long. Off, M2's drain is
cut from PL by a 40 um lvt switch inside the loop and the mirror's gate is grounded: 5 to 38 pA
into the closed arm. The plate stays within 1.0 mV of VREFQ through the hold at three corners.
