shoal-sense pe_noise_range: input-referred noise with 10 uA and 40 uA microphones in the pre-emphasis mode
.param pe_mode=1
.include $ROOT/benches/noise_range_fixture.inc
.end
