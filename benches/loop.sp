shoal-sense loop: loop gain of each feedback loop by double injection
.param pe_mode=0
.include $ROOT/benches/loop_fixture.inc
.end
