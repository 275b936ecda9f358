* ---- rf_replica.inc : sense_amp's feedback resistor at the bench's corner --------------------------
* R2 and R1 as sense_amp draws them, two equal res_xhigh_po units each, in series, fed 1 uA: v(rfr)
* reads R1 + R2 and v(rft) reads R1, in uV per ohm
XRFR2A rfr  rf2m 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
XRFR2B rf2m rft  0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
XRFR1A rft  rf1m 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
XRFR1B rf1m 0    0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
IRFR   0 rfr 1u
