shoal-sense psrr_range: supply-to-output gain with 10 uA and 40 uA microphones
.param pe_mode=0
.include $ROOT/benches/psrr_range_fixture.inc
.end
