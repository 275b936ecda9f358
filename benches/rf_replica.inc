* ---- rf_replica.inc : sense_amp's feedback resistor at the bench's corner --------------------------
* R2 and R1 as sense_amp draws them, one 5.45 um res_xhigh_po strip each, in series, fed 1 uA: v(rfr)
* reads R1 + R2 and v(rft) reads R1, in uV per ohm
XRFR2 rfr  rft 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.45
XRFR1 rft  0   0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.45
IRFR   0 rfr 1u
