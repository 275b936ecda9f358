# Cascode bias carried the reference's noise into M1

**Seen:** the input-referred noise at typical was 15.4 uV against a 6 uV limit. 13 uV came from
the 50 nA reference diode and the VPC sink in bias_gen.

**Cause:** M1 ran close to the edge of saturation (gds1 about 2.3 uS), so its drain current
followed the cascode gate VPC. VPC came from a mirror-fed replica stack. The mirror copied the
reference diode's relative noise, and the stack's 1 Mohm turned it into voltage. A resistor and
capacitor low-pass in the audio band needs an RC of about 0.1 s, which no on-chip resistor gives
(10 Mohm and 10 pF sit at 1.6 kHz).

**Fix:** the cascode gate now follows VG one NMOS Vgs down, through a source follower in
mic_source biased by 250 nA from bias_gen. VPC is then as quiet as VG, a weak-inversion follower
turns sink noise into little voltage, and M1's drain voltage tracks its own Vsg. M1 now has
0.08 to 0.21 V of saturation margin. The noise bench gives 5.10 uV at typical and 5.64 uV at ff in the sign-off run of 2026-12-19
whose figures the README lists.

**Later:** the follower gave way to a replica of M1 when it failed to track M1's overdrive over
the corners (see the note on the cascode bias tracking).
