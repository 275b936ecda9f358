shoal-sense noise_range: input-referred noise with 10 uA and 40 uA microphones
.param pe_mode=0
.include $ROOT/benches/noise_range_fixture.inc
.end
