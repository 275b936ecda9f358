shoal-sense noise: input-referred noise 100 Hz to 10 kHz, microphone model's noise removed
.param pe_mode=0
.include $ROOT/benches/noise_fixture.inc
.end
