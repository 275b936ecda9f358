shoal-sense model: microphone source alone, transconductance, integrator and noise

* supplies, bias
VDD    vdd 0 {vdd}
IIREF  0 iref 50n
VEN    en 0 {vdd}
VLOW   low 0 0
XBIAS  iref en low low en pd ib1 ib2 ibs ibb ibr ipr vpc vdd 0 bias_gen
VB1    vdd ib1 0
VB2    vdd ib2 0
VBS    vdd ibs 0
VBB    vdd ibb 0
VBR    vdd ibr 0

* MIC held at the sense loop's 0.9 V, VG set from VDD by the bench
XSRC   mic vg vpc nf nf low en ipr pd vdd 0 mic_source
VMIC   mic 0 0.9
VSG    vdd vg 0.7 ac 1

* M1's drain current as a voltage, for .noise
HMIC   imic 0 VMIC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current against M1's source-gate voltage
dc VSG 0.3 1.1 2m
wrdata source_dc.txt i(VMIC)

* small signal at the microphone's 20 uA
meas dc vsg_op find v-sweep when i(VMIC)=20u
echo "vsg_op_v = $&vsg_op" > source_op.txt
alter VSG dc = $&vsg_op
op
let i_op = i(VMIC)
echo "i_op_a = $&i_op" >> source_op.txt
ac dec 20 1 100k
let ig = -i(VSG)
wrdata source_ac.txt i(VMIC) ig
noise v(imic) VSG dec 20 10 100k
setplot previous
wrdata source_noise.txt onoise_spectrum
.endc
.end
