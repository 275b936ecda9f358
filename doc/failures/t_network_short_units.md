# R3's short resistor units ran away at start-up

**Seen:** the flat wake-up with a 10 or 40 uA microphone at ss read OUT at -0.97 V and 1.9 mA into
MIC from the first 50 us on; a 100 us run of the same deck showed TAP at 2.4e7 V. Without
pre_emphasis in the core the same run was clean.

**Cause:** R3 was three res_xhigh_po units of 2.74 um in parallel, from TAP to N3, a node with only
junction capacitance while the arm is open. The kit's res_xhigh_po body falls with the voltage
across it, 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), and turns negative at about 48 V across a
2.74 um unit (Efac grows as the unit gets shorter); one large Newton step across R3 was enough.

**Fix:** R3 is six strips of two units' length (5.48 um) in parallel, the same 6.67 kOhm, with the
threshold at about 81 V. R1 and R2 became one strip each later, for the same reason (note on the
feedback's short units), and C_PE is emptied in power-down so that the arm has a defined state
there: the power-down bench's idle macro at ff had found a solution with TAP at 1.7e15 V.
