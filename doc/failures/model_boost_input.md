# The model's operating point failed once BOOST entered the servo

**Seen:** with a BOOST input added to the Verilog-A model, first as BOOST's voltage over the
supply's, the model deck's operating point failed (gmin and source stepping both gave up on the
bench's JFET). Written instead as a tanh step about half the supply, the operating point solved
but the small-signal gain read zero at every frequency.

**Cause:** both forms make the servo's current depend on VDD through the boost share. Dividing by
V(VDD) breaks source stepping, which takes the supplies towards zero; the tanh form, saturated far
from its step, left the AC matrix unusable in ngspice. Neither is needed: BOOST is a logic level.

**Fix:** the share is V(BOOST) over a model parameter `v_logic`, set by the model bench to the
corner's supply. The model bench gives the same figures as before at tt_1v80_27c (gain error
0.012 dB, lower corner 9.56 Hz).

**Run:** `signoff sim signoff/shoal_sense.toml model --corner tt_1v80_27c --samples 0 --out
build/dr_record`, once with each form.
