# First cuts of sense_amp and ref_buf: headroom, flicker noise and supply rejection

**Seen:** the first input pair left the tail 97 mV at ss, in triode. The first cuts gave about
4 uV of input-referred noise from sense_amp and 11.8 uV at OUT from ref_buf. The supply gain of
sense_amp was -39.5 dB, and that of ref_buf -35 dB at ss.

**Cause:** a narrow input pair needed too much Vsg. Flicker noise of the short NMOS mirrors
dominated. The stage-2 PMOS source's gate-drain capacitance and imperfect gate tracking coupled
VDD into OUT; ref_buf's tail had only 0.22 V across it at ss.

**Fix:** a wider lvt input pair; NMOS mirrors made of 20 um devices in series; a narrower stage-2
PMOS with a 6 pF gate capacitor to VDD; a 5 pF capacitor on VREFQ.
