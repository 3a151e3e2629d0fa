Joitap whole-mux throw changes at the fastest controller clock

* 50 MHz: PARK_CYCLES of park last 120 ns
.param clock_period=20n
.include $ROOT/benches/change.inc
