# The cascode-gate replica blocked its own start-up

**Seen:** the first wake-up with the replica-made cascode gate locked up (R3): the preset pulled VG
to 0 V, but VPC stayed at VDD, M1's cascode stayed off, MIC collapsed and READY rose on a dead
channel (wake bench at typical).

**Cause:** the replica branch had its own cascode with its gate on VPC. At power-up VPC sits at
VDD, so that cascode was off and the replica's current, which is what pulls VPC down, could not
flow.

**Fix:** the replica's cascode was removed (it bought less than 0.5 dB of supply rejection at
1 kHz). VPC now falls within a few microseconds of VG, and the wake bench at typical gives the
bias within 1% in 0.87 ms and the gain within 0.5 dB in 1.58 ms (one run, extracted blocks).
