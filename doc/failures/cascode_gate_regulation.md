# Supply current of the microphone source with a 40 uA microphone at ss

**Seen:** with a 40 uA microphone at ss 1.62 V 0 C the supply-to-output gain was -39.2 dB at 1 kHz,
flat over 100 Hz to 10 kHz (psrr_range bench), 7 dB short of the -46 dB that the flat mode must
keep in band for the pre-emphasis mode. The block alone gave 97 nA/V into MIC on the schematic.

**Cause:** M1's drain moved 6.3% of the supply. VPC, made by a diode from VDD carrying the copy's
current out of a sink, followed VDD only 96%: at 40 uA VPC sat 0.26 V above VSS, the sink was near
triode, and its output conductance against the diode's 3 uS moved VPC. The cascode, with 0.24 V,
added 2.7%. With VPC forced onto VDD the block still gave 43 nA/V, so no sizing of the diode, the
sink (longer, self-cascoded) or the copy (cascoded) reached 10 dB, and a cascode twice as wide
gained 5 dB in band but raised the supply gain near 600 kHz to -33.1 dB.

**Attempts that failed:**
- A booster alone, an lvt PMOS from VDD with its gate on M1's drain: M1's drain then sat one lvt
  Vsg below VDD, 0.55 V at ss and 0.2 V at ff 70 C, so M1 fell into triode at ff (up to 400 nA/V).
- An NMOS source follower of M1's drain driving the booster: the NMOS and PMOS thresholds do not
  track over 0 to 70 C, and M1 kept 0.15 to 0.3 V at ff.
- An lvt PMOS diode from M1's drain (the level shift used now) with 0.3 uA through a small NMOS
  sink and a booster of 380 um2 gate: the sink's noise leaves M1's drain and reaches MIC directly
  (noise with 40 uA at ff 6.12 uV), and the loop, with VPC's 1.8 pF as its dominant pole, peaked
  the supply gain to -25.8 dB near 400 kHz.

**Fix:** a regulated cascode. An lvt PMOS diode XMX from M1's drain, in an n-well on its own
source, drops one Vsg to NF; an lvt booster from VDD at M1's current density, gated by NF, drives
VPC. M1's drain then sits Vsg(booster) - Vsg(XMX) below VDD, thresholds cancelling, about one M1
overdrive at every corner and current. XMX's sink is 1:32 of the copy in four 8 um devices in
series; VPC carries 7.2 pF (two stacked MIM pairs), so the loop's crossover stays below the pole
at NF. On the schematic the block gives 5.9 to 8.7 nA/V at 20 uA, the in-band supply gain with
10 and 40 uA is -48.5, -56.7 and -60.2 dB at ss, tt and ff, the worst up to 1 MHz -38.2 dB, and
the noise over the range 5.75 uV at ff (short benches, one run at each corner, schematics).
