shoal-sense model: the Verilog-A macro with the bench's microphone and load
.include $ROOT/benches/parts.inc
.include $RUN/model_card.inc

* supply, macro, microphone, load
VDD    vdd 0 {vdd}
NDUT   mic out vdd 0 0 shoal_card
XMIC   mic gate src 0 jfet_mic
VGATE  gate 0 0.058 ac 1
CL     out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op
let out_err_mv = 1e3*(v(out) - 0.9)
echo "op_out_err_mv = $&out_err_mv" > model_op.txt
ac dec 40 0.1 10meg
let h = v(out)/v(src)
wrdata model_ac.txt h
noise v(out) VGATE dec 20 50 20k 1
setplot previous
wrdata model_noise.txt all
.endc
.end
