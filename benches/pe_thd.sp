shoal-sense pe_thd: THD at 1 kHz in the pre-emphasis mode, 200 mV rms at OUT
.param pe_mode=1 vin_rms=0.05 out_rms=0.2
.include $ROOT/benches/thd_fixture.inc
.end
