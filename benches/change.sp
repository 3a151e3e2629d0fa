Joitap whole-mux throw changes with the controller acting

* 20 MHz, the slowest controller clock
.param clock_period=50n
.include $ROOT/benches/change.inc
