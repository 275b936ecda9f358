# mic_source layout: the wider loop's first two cuts

**Seen:** the first extraction of the redrawn block failed LVS with NC in three pieces (M1B's
drains and the cascode's sources; the cascode's n-well; XMX's source and well). The first full
sign-off then failed DRC: one m3 notch under 0.3 um (m3.1 in KLayout, met3.1 in Magic) at XMRC.

**Cause:** the 240/2 um cascode was centred so that its last source strip stood at 67.475 um,
XMX's gate-side strip, not at XMX's source (69.475 um), so the m3 drop from XMX's source and the
via stack on the cascode's ring met neither. The two-finger replica cascode XMRC has its first
source strip 0.145 um left of XMRB's drain, where RS comes down; the riser from XMRC's ring,
drawn at its own source strip, overlapped that drop and left a sliver.

**Fix:** the cascode centred at 41.995 um (last source strip at 69.475 um); XMRC's ring riser
drawn at the x of RS's drop, on the same source strap. DRC and LVS then passed.
