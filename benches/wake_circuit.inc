* ---- wake_circuit.inc : supply ramp, clock and macro of the wake-up benches ----------------------
* The including deck gives EN and PE (nodes en, pe) and the microphone's gate drive (nodes gate,
* src). Every node starts at 0 V with the supply, C_PE's plate too.

* VDD ramps up from zero in 50 us
VDD    vdd 0 pwl(0 0 50u {vdd})
VIO    vio 0 pwl(0 0 50u {vdd})
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* CLK 32.768 kHz through a kit gate, 5 ns edges
* the clock stops at 1.35 ms, in a low phase after READY (edge 37 after EN, 1.328 ms), as the
* host may; the source itself ends after 46 periods (1.40 ms)
VRUN   run 0 pwl(0 {vdd} 1.35m {vdd} 1.350005m 0)
XCLK   clk run vio 0 clock_32k

* macro, microphone's drain current probe, load
XDUT   mic out vref iref clk en pe ready vdd 0 shoal_sense
VIM    mic micd 0
CL     out 0 2p

.include $ROOT/benches/rf_replica.inc
