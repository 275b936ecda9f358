shoal-sense pe_psrr: supply-to-output gain, 100 Hz to 1 MHz, 1 kHz and 26 MHz, in the pre-emphasis mode
.param pe_mode=1
.include $ROOT/benches/psrr_fixture.inc
.end
