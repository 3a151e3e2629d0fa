Joitap whole-mux throw changes at the fastest controller clock

* 50 MHz: PARK_CYCLES of park last 120 ns. The bursts hold 25, 23 and 17
* cycles, since more edges fall between reset or STATE and the burst start.
.param clock_period=20n
.include $ROOT/benches/change.inc
