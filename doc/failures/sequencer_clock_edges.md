# The sequencer miscounted in ngspice at default tolerances

**Seen:** in the first whole-circuit wake-up, READY never rose. The counter of the generated
netlist went 3 to 6 on one clock edge, and at ss its outputs changed on falling edges.

**Cause:** ngspice's default charge tolerance (1e-14 C) is larger than the charge on standard-cell
nodes of a few fF, so the simulator took 1 to 2 ns steps across a 5 ns clock edge. The flops then
saw their own new state on a rising edge, or passed D through on a falling one. Tighter tolerances
(gear, chgtol 1e-15) were faster at ss but failed at ff.

**Fix:** the bench clock (benches/parts.inc, clock_32k) has a point every 0.1 ns on both ramps,
which caps the time step at each edge. The wake bench's READY now rises on clock edge 29 after EN
at every corner.
