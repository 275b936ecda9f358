# The reference follower lost its gain at fs 1.98 V 70 C

**Seen:** at the crossed corner fs 1.98 V 70 C (fast PMOS, slow NMOS) the input-referred noise was
12.5 uV against 6 uV; 10.6 uV of it came from the 50 nA reference diode in bias_gen and 4.4 uV
from ref_buf's bias mirror (crossed-corner run, noise bench).

**Cause:** ref_buf's NMOS mirror load (W 2, three 20 um devices in series) needed a Vgs near
0.95 V at slow NMOS and 70 C, while the fast lvt input pair's tail sat only about 0.18 V above
VREF. The pair was at the edge of triode, the follower's loop gain collapsed, and the tail current's
noise, copied from the reference diode, reached VREFQ and with it OUT. The sense amplifier had the
same fault (see its note).

**Fix:** the mirror is four 4/8 um nfet_01v8_lvt devices in series on each side (W/L 1/8, the same
area), whose Vgs at fs 70 C is about 0.75 V. The noise at fs 1.98 V 70 C is 4.2 uV, and the
follower's phase margin at the locked corners rose from about 70 to 74 to 77 degrees (noise and
loop benches, one run at each corner).
