shoal-sense pe_thd: THD at 1 kHz in the pre-emphasis mode, 39 mV rms at the source
* 39 mV rms gives 200 mV rms at OUT at the typical corner, where the mode's gain at 1 kHz is 14.2 dB
.param pe_mode=1 vin_rms=0.039
.include $ROOT/benches/thd_fixture.inc
.end
