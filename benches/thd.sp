shoal-sense thd: 50 mV rms at 1 kHz at the microphone's source, FFT of OUT over whole cycles
.param pe_mode=0 vin_rms=0.05
.include $ROOT/benches/thd_fixture.inc
.end
