shoal-sense pe_noise: input-referred noise 100 Hz to 10 kHz in the pre-emphasis mode, referred by its own gain
.param pe_mode=1
.include $ROOT/benches/noise_fixture.inc
.end
