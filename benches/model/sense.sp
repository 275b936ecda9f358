shoal-sense model: sense amplifier alone, transimpedance, open loop, swing and noise

* supplies, reference, bias
VDD    vdd 0 {vdd}
VREFQ  vrefq 0 0.9
IIREF  0 iref 50n
VEN    en 0 {vdd}
VLOW   low 0 0
XBIAS  iref en low low en pd ib1 ib2 vdd vdd vdd vdd vdd vdd 0 bias_gen

* closed loop: current into MIC, the microphone's 2 pF and the 2 pF load
XSC    micc micc vrefq outc ib1 ib2 pd vdd 0 sense_amp
IINC   0 micc 0 ac 1
IRAMP  0 micc pwl(0 0 0.1m 0 1.1m -15u 3.1m 15u)
CMICC  micc 0 2p
CLC    outc 0 2p

* open loop: INN broken from MIC by a large inductor, driven through a large capacitor
IIREFO 0 irefo 50n
XBIASO irefo en low low en pdo ib1o ib2o vdd vdd vdd vdd vdd vdd 0 bias_gen
XSO    mico inno vrefq outo ib1o ib2o pdo vdd 0 sense_amp
LBRK   mico inno 1g
CBRK   inno drive 1
VOL    drive 0 0 ac 1
CMICO  mico 0 2p
CLO    outo 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* feedback resistance: 1 uA through Rf
alter IINC dc = 1u
op
let rf_ohm = (v(micc) - v(outc))/1u
echo "rf_ohm = $&rf_ohm" > sense_dc.txt
alter IINC dc = 0

* output swing with Rf as load: a slow ramp, since a DC sweep needs gmin stepping at every point
tran 1u 3.1m
wrdata sense_swing.txt v(outc) v(micc)

* small signal
op
let vout_op = v(outo)
echo "vout_op_v = $&vout_op" >> sense_dc.txt
ac dec 20 1 100meg
let z = v(outc)
let a = v(outo)/v(inno)
let yin = -i(VOL)
wrdata sense_ac.txt z a yin
noise v(outo) VOL dec 20 10 100k
setplot previous
wrdata sense_noise.txt inoise_spectrum
.endc
.end
