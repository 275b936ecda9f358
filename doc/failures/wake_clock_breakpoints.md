# The wake-up benches stepped through a stopped clock

**Seen:** one wake-up of 3.5 ms took 22 minutes with the extracted blocks, about 58,800 time
points spread evenly over the run, after the clock had stopped at 1.2 ms as well as before.

**Cause:** the bench clock was a repeating PWL with a point every 0.1 ns on each ramp. The host
stops the clock at the AND gate, but the source's breakpoints went on every 15 us, and ngspice
took a few hundred steps of about 20 ps at each of them.

**Fix:** the clock is a PWL of 46 periods (1.40 ms) that then stays low (benches/clock_32k.inc, written by
scripts/make_clock.py), so the steps after the last edge are set by the signal alone.
