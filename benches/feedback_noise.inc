* ---- feedback_noise.inc : thermal noise of the feedback network's resistors in .noise -------------
* The kit's res_xhigh_po body is a behavioural resistor and is silent in .noise, so the noise
* current of an equal ideal resistor is copied across R1 and R2 (sense_amp) and R3 (pre_emphasis,
* silent too while its arm is open). The including deck sets each value from the replicas after
* its operating point (bench only).
RR1N   r1n 0 40k
VR1N   r1n 0 0
FR1N   xdut.tap mic VR1N 1
RR2N   r2n 0 40k
VR2N   r2n 0 0
FR2N   out xdut.tap VR2N 1
RR3N   r3n 0 6.7k
VR3N   r3n 0 0
FR3N   xdut.tap xdut.xpe.n3 VR3N 1

* R3's strip, one of its six in parallel, fed 1 uA
XR3R   r3r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.48
IR3R   0 r3r 1u
