shoal-sense model: drain-reference buffer alone, output noise

* supplies, the bench's reference, bias
VDD    vdd 0 {vdd}
VREFS  vrefs 0 0.9 ac 1
RREF   vrefs vref 10k
IIREF  0 iref 50n
VEN    en 0 {vdd}
VLOW   low 0 0
XBIAS  iref en low low en pd ib1 ib2 ibs ibb ibr ipr vpc vdd 0 bias_gen
VB1    vdd ib1 0
VB2    vdd ib2 0
VBS    vdd ibs 0
VBB    vdd ibb 0
VPR    vdd ipr 0
VPC    vdd vpc 0

* buffer with its loop closed and its gate loads
XREF   vref vrefq vrefq ibr pd vdd 0 ref_buf
CLOAD  vrefq 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vrefq_op = v(vrefq)
echo "vrefq_v = $&vrefq_op" > reference_op.txt
noise v(vrefq) VREFS dec 20 10 100k
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc
.end
