shoal-sense pe_psrr_range: supply-to-output gain with 10 uA and 40 uA microphones in the pre-emphasis mode
.param pe_mode=1
.include $ROOT/benches/psrr_range_fixture.inc
.end
