Joitap whole-mux throw changes at the fastest controller clock

* 50 MHz: PARK_CYCLES of park last 120 ns. The bursts hold 25, 30 and 22
* cycles, more than the 20 MHz deck's, so each change completes as there.
.param clock_period=20n burst_first=0.5u burst_throw=0.6u burst_park=0.45u
.include $ROOT/benches/change.inc
