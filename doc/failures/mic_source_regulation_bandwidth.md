# The regulated cascode gate let the supply into MIC from 10 kHz up

**Seen:** with a 40 uA microphone at ss 1.62 V 0 C the macro's supply gain rose from -46.8 dB at
10 kHz to -44.7 dB at 20 kHz and -39.8 dB at 50 kHz (psrr_range, 40 uA case). The extracted
block alone gave |d I(MIC)/d VDD| of 42 nA/V at 10 kHz and 106.5 nA/V at 50 kHz (36.4 and
30.2 nA/V at tt and ff), 36 nA/V at 1 kHz.

**Cause:** two paths, about equal at 50 kHz. The loop crossed at 19 to 56 kHz (14.4 pF on VPC
against a booster gm of 3 to 10 uS; the 192 um2 booster's gate with XMX's 1/gm made a second
pole near 100 kHz, so VPC's capacitor could not shrink). Above that M1's drain NC followed
the supply only as well as the cascode's own gain allowed, and at 40 uA and ss the 160/4 um
cascode had 79 mV over Vdsat (below the 100 mV of design review R11) and a gm/gds of 24. And
the supply moves the cascode's channel charge (0.84 pF of drain transcapacitance, 640 um2 of
gate), whose drain share goes into MIC: about 120 fF, 38 nA/V at 50 kHz.

**Attempts that failed:**
- The loop alone widened (3.6 pF on VPC, one 1.5/8 um booster in place of four 6/8 um in series):
  62.8 nA/V at 50 kHz on the schematic, no better than 60 with 1.8 pF; the charge path remained.
  The booster's lower Vsg moved 36 mV from M1 to the cascode and doubled the regulation's noise
  at ff with 40 uA (64 to 97 pA into MIC, 100 Hz to 10 kHz): M1 nearer its knee turns the noise
  at NC into current.
- Two 1.5/8 um boosters in series: M1 got 0.30 V over Vdsat and the cascode -72 mV at ss with
  40 uA; 422 nA/V at 50 kHz.
- The cascode alone shortened (160/2 um) with 14.4 pF: 56 nA/V on the schematic.

**Fix:** both. A 240/2 um cascode (a third of the channel charge, 0.11 V over Vdsat at 40 uA and
ss); one 1.35/8 um booster, which splits VDD - MIC so that M1B keeps 0.136 to 0.161 V and the
cascode 0.11 V or more at 10 and 40 uA at every corner; 3.6 pF on VPC; the booster's load as
two 8/8 um devices in series for its flicker noise. On the extracted block: 25.8, 29.4 and
25.8 nA/V at tt, ss and ff (-11.2 dB at ss), the loop crossing at 80 to 220 kHz with 82.6 deg
or more, and the block's noise into MIC at ff with 40 uA 183.7 pA against 185.8 pA before.
