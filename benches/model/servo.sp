shoal-sense model: servo amplifier alone, released and boosted, its release and noise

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

* a second servo with its own bias generator, boosted until 20 us and then released; its boost
* tail current is i(VIBB)
IIREFB 0 irefb 50n
VBST   boost 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
XBIASB irefb en boost low en pdb ib1b ib2b ibsb ibbb ibrb iprb vpcb vdd 0 bias_gen
VB1B   vdd ib1b 0
VB2B   vdd ib2b 0
VBRB   vdd ibrb 0
VPRB   vdd iprb 0
VPCB   vdd vpcb 0
VIBB   ibbs ibbb 0
XSERVB outb vrefq vgb ibsb ibbs pdb vdd 0 servo_ota
VOUTB  outb vrefq 0
VSGB   vdd vgb {vsg_op}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output current against OUT - VREFQ
dc VOUT -0.2 0.2 1m
let i_vg = -i(VSG)
wrdata servo_dc.txt i_vg

* the same, boosted
dc VOUTB -0.2 0.2 1m
let i_vg = -i(VSGB)
wrdata servo_boost_dc.txt i_vg

* boost tail current through the release
tran 1u 0.5m
let i_boost = i(VIBB)
wrdata servo_release.txt i_boost

* small signal
op
noise v(ivg) VOUT dec 20 10 100k
setplot previous
wrdata servo_noise.txt onoise_spectrum
.endc
.end
