sense_amp loop: return ratio of the sense loop, broken at INN, microphone and 2 pF load attached
.include $ROOT/cells/sense_amp.spice
.include $ROOT/benches/parts.inc

* supplies, reference and bias currents
VDD    vdd 0 {vdd}
VREFQ  vrefq 0 0.9
IB1    ib1 0 250n
IB2    ib2 0 250n
VPD    pd 0 0

* block, microphone, load
XDUT   mic inn vrefq out ib1 ib2 pd vdd 0 sense_amp
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058
CL     out 0 2p

* bench stand-in for the microphone source and its servo: feeds the JFET's DC current, holding MIC
* at VREFQ and, more weakly, OUT too (the core's servo holds OUT); 0 to 40 uA, sources only, so no
* latch with MIC low; 1e9 s time constant, so nothing of it is left at 1 kHz
BSVIN  svin 0 V = v(vrefq) - v(mic) + 0.01*(v(out) - v(vrefq))
RSV    svin sv 1e9
CSV    sv 0 1
BSV    vdd mic I = 20u*(1 + tanh(1e6*v(sv)))
.nodeset v(mic)=0.9 v(inn)=0.9 v(out)=0.9

* injection at the break point (Tian): Vx in series, load side first, Ix into the load side
VXS    inn mic 0 ac 0
IXS    0 inn 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let mic_err_mv = 1e3*(v(mic) - v(vrefq))
let i_m1_ua = 1e6*i(VIM)
echo "op_out_err_mv = $&out_err_mv"
echo "op_mic_err_mv = $&mic_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
if abs(out_err_mv) < 50 & abs(mic_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40
  alter VXS acmag=1
  ac dec 20 1k 100meg
  let v1 = v(inn)
  let i1 = i(VXS)
  set p1 = $curplot
  alter VXS acmag=0
  alter IXS acmag=1
  ac dec 20 1k 100meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(inn) - {$p1}.v1*i(VXS)) + {$p1}.v1 + i(VXS)))
  wrdata loop_sense.txt t
else
  echo "op assertion failed: OUT or MIC off VREFQ, or I(M1) out of range"
  quit 1
end
.endc
.end
