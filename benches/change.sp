Joitap whole-mux throw changes with the controller acting

* 20 MHz, the slowest controller clock: 22, 24 and 18 cycles a burst
.param clock_period=50n burst_first=1.1u burst_throw=1.2u burst_park=0.9u
.include $ROOT/benches/change.inc
