shoal-sense pe_loop: loop gain of each feedback loop in the pre-emphasis mode, by double injection
.param pe_mode=1
.include $ROOT/benches/loop_fixture.inc
.end
