# Half the servo's normal tail moved the boosted loop's operating point

**Seen:** for the pre-emphasis mode's noise, the servo's normal tail was halved (four 10 um
devices in series in bias_gen in place of two): the mode's worst noise at ff with 40 uA fell to
5.52 uV (the servo's share from 3.21 to 1.98 uV). The loop bench's boosted operating point at ss
then read MIC at 0.21 V and M1 at 18.3 uA, and the boosted margin had no figure; stepping the
boost switch's gate up from the released solution in tenths of VDD left the awake branch between
0.6 and 0.7 of VDD.

**Cause:** not found. The boost tail (100 nA) dwarfs the normal tail (35 pA), so the boosted
solutions should barely differ; the wake-up at ss was not run with the change.

**Fix:** not adopted: the normal tail stays at 3 nA from bias_gen.
