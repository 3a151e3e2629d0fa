Joitap whole-mux throw changes with the controller acting

* 20 MHz, the slowest controller clock: 18, 18 and 12 cycles a burst
.param clock_period=50n
.include $ROOT/benches/change.inc
