shoal-sense pd: power-down supply current from a transient, whole top with the sequencer's cells
.include $ROOT/cells/shoal_sense.spice
.include $ROOT/cells/shoal_core.spice
.include $ROOT/benches/parts.inc
.include $ROOT/benches/clock_32k.inc

* supplies and references; logic drivers have their own supply
VDD    vdd 0 {vdd}
VIO    vio 0 {vdd}
IIREF  0 iref 50n
VREFS  vrefs 0 0.9
RREF   vrefs vref 10k

* EN held low, CLK kept running
XCLK   clk vio vio 0 clock_32k
VENS   ens 0 0
XDEN   ens en vio 0 logic_driver

* macro, microphone, load
XDUT   mic out vref iref clk en ready vdd 0 shoal_sense
VIM    mic micd 0
XMIC   micd gate src 0 jfet_mic
VGATE  gate 0 0.058
CL     out 0 2p

* the vectors that the measurement reads, so the record stays small
.save i(VDD)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision: steps at the clock edges are shorter than six digits of the time
set numdgt=15
* 1 ms: the last 100 us, three clock periods, are averaged
tran 0.2u 1m 0 0.2u
let i_vdd = -i(VDD)
wrdata pd_out.txt i_vdd
.endc
.end
