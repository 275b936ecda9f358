# Body effect broke the cascode follower's supply tracking

**Seen:** supply-to-output gain at 1 kHz rose from -52 dB to -36 dB when the VG-tracking
follower was added.

**Cause:** the follower's body sat at VSS, so when VDD (and with it VG and VPC) moved, its
source-body voltage moved too. Its Vgs changed by the body factor, VPC followed VDD only about
70%, and M1's drain voltage moved against its source.

**Fix:** the follower's body is tied to its source, in its own p-well over deep n-well. The supply gain at 1 kHz is -56.4 dB at
typical in the sign-off run of 2026-12-19 whose figures the README lists.

**Later:** the follower gave way to a replica of M1 when it failed to track M1's overdrive over
the corners (see the note on the cascode bias tracking).
