shoal-sense psrr: supply-to-output gain, 100 Hz to 1 MHz, 1 kHz and 26 MHz
.param pe_mode=0
.include $ROOT/benches/psrr_fixture.inc
.end
