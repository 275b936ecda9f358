pre_emphasis block: C_PE's precharge from 0 V, its hold, the step at TAP when the arm closes, and the supply currents, from one transient
.include $ROOT/cells/pre_emphasis.spice

* timeline: power-down from the operating point with C_PE at 0 V; at 20 us PD falls, IBP comes on
* and BOOST rises for 0.73 ms; hold with the arm open to 3.8 ms, 3 ms after BOOST falls; PE
* rises at 3.76 ms and READY at 3.8 ms, closing the arm; PD rises at 4.0 ms
VDD    vdd 0 {vdd}
VREFQ  vrefq 0 0.9

* bias_gen's 250 nA sink, cut in power-down
IIBP   ibp 0 pwl(0 0 20u 0 20.001u 250n 4m 250n 4.000001m 0)

* logic inputs, 1 ns edges
VPD    pd 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 4m 0 4.000001m {vdd})
VBST   boost 0 pwl(0 0 20u 0 20.001u {vdd} 750u {vdd} 750.001u 0)
VPE    pe 0 pwl(0 0 3.76m 0 3.760001m {vdd})
VRDY   ready 0 pwl(0 0 3.8m 0 3.800001m {vdd})

* TAP behind R1 || R2 = 20k at tt, as the tap sees it
VTS    ts 0 0.9
RTAP   ts tap 20k

XDUT   tap vrefq pe ready boost pd ibp vdd 0 pre_emphasis

* C_PE starts empty
.ic v(xdut.pl)=0

.save i(VDD) v(vdd) v(tap) v(ts) v(vrefq) v(xdut.pl)

.control
set num_threads=1
tran 0.1u 4.5m 0 1u
let err_mv = 1e3*(v(xdut.pl) - v(vrefq))
let tap_mv = 1e3*(v(tap) - v(ts))
let i_vdd = -i(VDD)
* precharge: C_PE's plate off VREFQ at the end of BOOST, and the time from BOOST's rise to 2 mV
meas tran pl_boost_end_mv find err_mv at=750u
meas tran t_2mv when err_mv=-2 rise=1
* hold with the arm open: the worst error over 1 ms after BOOST, and the error 3 ms after
meas tran hold_hi max err_mv from=750u to=1.75m
meas tran hold_lo min err_mv from=750u to=1.75m
meas tran pl_hold_3ms_mv find err_mv at=3.79m
* TAP when READY closes the arm: the spike of the switch's gate edges, then the step
meas tran tap_spike_max_mv max tap_mv from=3.8m to=4m
meas tran tap_spike_min_mv min tap_mv from=3.8m to=4m
meas tran tap_step_2us_mv find tap_mv at=3.802m
meas tran tap_step_20us_mv find tap_mv at=3.82m
* supply currents: power-down from the operating point, boost, hold, arm closed, power-down after
meas tran i_pd_idle avg i_vdd from=5u to=19u
meas tran i_boost avg i_vdd from=100u to=500u
meas tran i_hold avg i_vdd from=3.6m to=3.75m
meas tran i_closed avg i_vdd from=3.9m to=3.99m
meas tran i_pd_after avg i_vdd from=4.3m to=4.5m
meas tran vdd_v avg v(vdd) from=3.6m to=3.75m
let t_2mv_us = (t_2mv - 20u)*1e6
let pl_hold_1ms_mv = max(abs(hold_hi), abs(hold_lo))
let i_pd_idle_na = i_pd_idle*1e9
let i_boost_ua = i_boost*1e6
let i_hold_ua = i_hold*1e6
let p_hold_uw = i_hold*vdd_v*1e6
let i_closed_na = i_closed*1e9
let i_pd_after_na = i_pd_after*1e9
echo "t_2mv_us = $&t_2mv_us"
echo "pl_hold_1ms_mv = $&pl_hold_1ms_mv"
echo "i_boost_ua = $&i_boost_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "p_hold_uw = $&p_hold_uw"
echo "i_closed_na = $&i_closed_na"
echo "i_pd_idle_na = $&i_pd_idle_na"
echo "i_pd_after_na = $&i_pd_after_na"
.endc
.end
