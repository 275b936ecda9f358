shoal-sense range: wake-up with 10 uA and 40 uA microphones, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* two macros side by side, one per microphone, each from its own supply source
* VDD ramps up with EN low; EN rises at 200 us
VDDL   vddl 0 pwl(0 0 50u {vdd})
VDDH   vddh 0 pwl(0 0 50u {vdd})
VIO    vio 0 pwl(0 0 50u {vdd})
IIREFL 0 irefl 50n
IIREFH 0 irefh 50n
VREFS  vrefs 0 0.9
RREFL  vrefs vrefl 10k
RREFH  vrefs vrefh 10k

* CLK 32.768 kHz and EN through kit gates, 5 ns edges; the clock stops at 1.2 ms, after READY
VRUN   run 0 pwl(0 {vdd} 1.2m {vdd} 1.200005m 0)
XCLK   clk run vio 0 clock_32k
VENS   ens 0 pwl(0 0 200u 0 200.005u {vdd})
XDEN   ens en vio 0 logic_driver

* 10 uA: source at 0.2 V; 40 uA: source at 0.8 V
* the gates are driven by the inverse of each JFET's square law at a 0.9 V drain, so each
* source carries its DC level and a 1 kHz tone of 1 mV rms (bench only)
VTGTL  tgtl 0 sin(0.2 1.414m 1k 0 0 60)
VTGTH  tgth 0 sin(0.8 1.414m 1k 0 0 60)
BGATEL gatel 0 v = v(tgtl) - 0.5 + sqrt(max(v(tgtl), 0)/20k/(0.8m*(1 + 0.01*(0.9 - v(tgtl)))))
BGATEH gateh 0 v = v(tgth) - 0.5 + sqrt(max(v(tgth), 0)/20k/(8m*(1 + 0.01*(0.9 - v(tgth)))))

XDUTL  micl outl vrefl irefl clk en readyl vddl 0 shoal_sense
VIML   micl micdl 0
XMICL  micdl gatel srcl 0 jfet_mic
CLL    outl 0 2p
XDUTH  mich outh vrefh irefh clk en readyh vddh 0 shoal_sense
VIMH   mich micdh 0
XMICH  micdh gateh srch 0 jfet_mic_high
CLH    outh 0 2p

* Rf replica for the expected gain: the same res_xhigh_po geometry as sense_amp's Rf
XRFR   rfr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.88
IRFR   0 rfr 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 3.5m 0 1u uic
let en = v(en)
let ready = v(readyl)
let out = v(outl)
let src = v(srcl)
let vdd = v(vddl)
let i_vdd = -i(VDDL)
let i_mic = i(VIML)
let vrefq = v(xdutl.vrefq)
wrdata range_lo.txt en ready out src vdd i_vdd i_mic vrefq
let ready = v(readyh)
let out = v(outh)
let src = v(srch)
let vdd = v(vddh)
let i_vdd = -i(VDDH)
let i_mic = i(VIMH)
let vrefq = v(xduth.vrefq)
wrdata range_hi.txt en ready out src vdd i_vdd i_mic vrefq
let rf_end = v(rfr)[length(v(rfr))-1]
let gain_rf_db = 20*log10(rf_end/1u/20k)
echo "gain_rf_db = $&gain_rf_db" > range_ref.txt
.endc
.end
