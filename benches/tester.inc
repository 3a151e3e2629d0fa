* Tester inputs: each digital input reaches the controller through a kit
* buffer for real edges. The deck gives the sources clk_raw, rst_d, key3_d to
* key0_d, state1_d and state0_d, and the supplies vddio, vcore and the
* buffers' vdrv.

.include ../cells/joitap.spice

* One burst of clock edges; bursts in series make the tester's clock, so the
* clock stops while a state is held.
.subckt tester_burst plus minus start=0 count=1 period=50n
vburst plus minus pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period} {count})
.ends tester_burst

* BUFFERS
xclkbuf clk_raw 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbrst rst_d 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbkey3 key3_d 0 0 vdrv vdrv key3 sky130_fd_sc_hd__buf_2
xbkey2 key2_d 0 0 vdrv vdrv key2 sky130_fd_sc_hd__buf_2
xbkey1 key1_d 0 0 vdrv vdrv key1 sky130_fd_sc_hd__buf_2
xbkey0 key0_d 0 0 vdrv vdrv key0 sky130_fd_sc_hd__buf_2
xbstate1 state1_d 0 0 vdrv vdrv state1 sky130_fd_sc_hd__buf_2
xbstate0 state0_d 0 0 vdrv vdrv state0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vddio vcore 0 pad in_a in_b clk rst_n key3 key2 key1 key0 state1 state0 joitap
