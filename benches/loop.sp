shoal-sense loop: loop gain of each feedback loop by double injection
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc

* supplies and references
VDD    vdd 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* sequencer released: EN high, BOOST and PRESET low (BOOST raised for the boosted loop)
VEN    en 0 {vdd}
VPR    preset 0 0
VPRB   preset_b 0 {vdd}
VBO    boost 0 0

* macro, microphone, load
XDUT   mic mic_in out vg vg_drv vrefq vrefq_fb vref iref en preset preset_b boost vdd 0 shoal_core

* injection at each loop's break point (Tian): Vx in series, load side first, Ix into the load side
VXS    mic_in mic 0 ac 0
IXS    0 mic_in 0 ac 0
VXV    vg vg_drv 0 ac 0
IXV    0 vg 0 ac 0
VXB    vrefq_fb vrefq 0 ac 0
IXB    0 vrefq_fb 0 ac 0
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058
CL     out 0 2p

.include $ROOT/benches/nodeset.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_err_mv = 1e3*(v(out) - v(vrefq))
let i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
echo "op_out_err_mv = $&out_err_mv"
echo "op_i_m1_ua = $&i_m1_ua"
let vdd_now = v(vdd)
set vdd_dc = "$&vdd_now"
if abs(out_err_mv) < 50 & i_m1_ua > 10 & i_m1_ua < 40

  * sense loop, from 1 kHz where the servo no longer adds to it
  alter VXS acmag=1
  ac dec 20 1k 100meg
  let v1 = v(mic_in)
  let i1 = i(VXS)
  set p1 = $curplot
  alter VXS acmag=0
  alter IXS acmag=1
  ac dec 20 1k 100meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(mic_in) - {$p1}.v1*i(VXS)) + {$p1}.v1 + i(VXS)))
  wrdata loop_sense.txt t
  alter IXS acmag=0

  * buffer loop
  alter VXB acmag=1
  ac dec 20 10 100meg
  let v1 = v(vrefq_fb)
  let i1 = i(VXB)
  set p1 = $curplot
  alter VXB acmag=0
  alter IXB acmag=1
  ac dec 20 10 100meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(vrefq_fb) - {$p1}.v1*i(VXB)) + {$p1}.v1 + i(VXB)))
  wrdata loop_buffer.txt t
  alter IXB acmag=0

  * servo loop, released
  alter VXV acmag=1
  ac dec 20 0.01 10meg
  let v1 = v(vg)
  let i1 = i(VXV)
  set p1 = $curplot
  alter VXV acmag=0
  alter IXV acmag=1
  ac dec 20 0.01 10meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(vg) - {$p1}.v1*i(VXV)) + {$p1}.v1 + i(VXV)))
  wrdata loop_servo.txt t
  alter IXV acmag=0

  * servo loop, boosted
  alter VBO dc = $vdd_dc
  op
  let boost_out_err_mv = 1e3*(v(out) - v(vrefq))
  let boost_i_m1_ua = 1e6*(i(VIM) + (v(out) - v(mic))/80k)
  echo "op_boost_out_err_mv = $&boost_out_err_mv"
  echo "op_boost_i_m1_ua = $&boost_i_m1_ua"
  if abs(boost_out_err_mv) > 50 | boost_i_m1_ua < 10 | boost_i_m1_ua > 40
    echo "op assertion failed with BOOST high: OUT - VREFQ or I(M1) out of range"
    quit 1
  end
  alter VXV acmag=1
  ac dec 20 0.01 10meg
  let v1 = v(vg)
  let i1 = i(VXV)
  set p1 = $curplot
  alter VXV acmag=0
  alter IXV acmag=1
  ac dec 20 0.01 10meg
  let t = -1/(1 - 1/(2*({$p1}.i1*v(vg) - {$p1}.v1*i(VXV)) + {$p1}.v1 + i(VXV)))
  wrdata loop_servo_boost.txt t
else
  echo "op assertion failed: OUT - VREFQ or I(M1) out of range"
end
.endc
.end
