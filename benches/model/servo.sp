shoal-sense model: servo amplifier alone, transconductance, output current and noise

* supplies, reference, bias
VDD    vdd 0 {vdd}
VREFQ  vrefq 0 0.9
IIREF  0 iref 50n
VEN    en 0 {vdd}
VLOW   low 0 0
XBIAS  iref en low low en pd ib1 ib2 ibs ibb ibr ipr vpc vdd 0 bias_gen
VB1    vdd ib1 0
VB2    vdd ib2 0
VBR    vdd ibr 0
VPR    vdd ipr 0
VPC    vdd vpc 0

* OUT from the bench about VREFQ, VG held where M1 carries the microphone's 20 uA;
* the servo's current into VG is -i(VSG)
XSERVO out vrefq vg ibs ibb pd vdd 0 servo_ota
VOUT   out vrefq 0 ac 1
VSG    vdd vg {vsg_op}

* servo output current into VG as a voltage, for .noise
HVG    ivg 0 VSG 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output current against OUT - VREFQ
dc VOUT -0.2 0.2 1m
let i_vg = -i(VSG)
wrdata servo_dc.txt i_vg

* small signal
op
noise v(ivg) VOUT dec 20 10 100k
setplot previous
wrdata servo_noise.txt onoise_spectrum
.endc
.end
