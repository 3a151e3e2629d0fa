Joitap whole-mux throw changes with the controller acting

.include $ROOT/cells/joitap.spice

* SUPPLIES
vvddio vddio 0 {vddio}
vvcore vcore 0 {vdd}
vdrive vdrv 0 {vdd}

* SIGNAL SOURCES AND PAD LOAD
* IN_A at the bottom of the range, IN_B at the top, 1 kohm source each
vsrc_a src_a 0 0.2
rsrc_a src_a in_a 1k
vsrc_b src_b 0 {vddio-0.2}
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* CLOCK BURSTS
* Rising edges at 25 ns + k * 50 ns. STATE moves 2 ns after an edge, so the
* controller waits the longest for it.
vclk0 clk_sum0 0 pulse(0 {vdd} 0.125u 1n 1n 24n 50n 22)
vclk1 clk_sum1 clk_sum0 pulse(0 {vdd} 1.925u 1n 1n 24n 50n 24)
vclk2 clk_sum2 clk_sum1 pulse(0 {vdd} 4.425u 1n 1n 24n 50n 24)
vclk3 clk_sum3 clk_sum2 pulse(0 {vdd} 6.925u 1n 1n 24n 50n 18)
vclk4 clk_sum4 clk_sum3 pulse(0 {vdd} 7.925u 1n 1n 24n 50n 18)
vclk5 clk_raw clk_sum4 pulse(0 {vdd} 8.925u 1n 1n 24n 50n 18)
xclkbuf clk_raw 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* RESET, KEY AND STATE
* key 4'hA throughout; state: 01 (A), 10 (B) at 2.027 us, 01 at 4.527 us,
* 00 (park) at 7.027 us, 11 (continuity) at 8.027 us, 00 at 9.027 us
vrst rst_d 0 pwl(0 0 0.3u 0 0.301u {vdd})
vkey3 key3_d 0 {vdd}
vkey2 key2_d 0 0
vkey1 key1_d 0 {vdd}
vkey0 key0_d 0 0
vstate1 state1_d 0 pwl(0 0 2.027u 0 2.028u {vdd} 4.527u {vdd} 4.528u 0 8.027u 0 8.028u {vdd} 9.027u {vdd} 9.028u 0)
vstate0 state0_d 0 pwl(0 {vdd} 2.027u {vdd} 2.028u 0 4.527u 0 4.528u {vdd} 7.027u {vdd} 7.028u 0 8.027u 0 8.028u {vdd} 9.027u {vdd} 9.028u 0)
xbrst rst_d 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbkey3 key3_d 0 0 vdrv vdrv key3 sky130_fd_sc_hd__buf_2
xbkey2 key2_d 0 0 vdrv vdrv key2 sky130_fd_sc_hd__buf_2
xbkey1 key1_d 0 0 vdrv vdrv key1 sky130_fd_sc_hd__buf_2
xbkey0 key0_d 0 0 vdrv vdrv key0 sky130_fd_sc_hd__buf_2
xbstate1 state1_d 0 0 vdrv vdrv state1 sky130_fd_sc_hd__buf_2
xbstate0 state0_d 0 0 vdrv vdrv state0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vddio vcore 0 pad in_a in_b clk rst_n key3 key2 key1 key0 state1 state0 joitap

* PARASITIC NPN OF EACH THROW
* TG2's n+ at COM, the isolated p-well (mid) and the deep n-well at VDDIO form a
* vertical NPN that the MOSFET and diode models leave out. The kit's 1 um x 1 um
* NPN is the same stack, and six units match the 6.1 um^2 of TG2's diffusion at
* COM. The collectors return through a 0 V source so their current can be read.
vnpn npn_c vddio 0
xqa1 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqa2 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqa3 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqa4 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqa5 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqa6 npn_c xdut.xcore.xthrow_a.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb1 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb2 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb3 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb4 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb5 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqb6 npn_c xdut.xcore.xthrow_b.mid xdut.xcore.com 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.tran 0.2n 10u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(vddio) i(vvddio) i(vsrc_b) i(vnpn)
+ v(xdut.gn_a) v(xdut.gp_a) v(xdut.sh_a) v(xdut.gn_b) v(xdut.gp_b) v(xdut.sh_b) v(xdut.sh_p)
run

* RECORD FOR THE TRANSITION FIGURES
let vddio = v(vddio)
let pad = v(pad)
let gn_a = v(xdut.gn_a)
let gp_a = v(xdut.gp_a)
let sh_a = v(xdut.sh_a)
let gn_b = v(xdut.gn_b)
let gp_b = v(xdut.gp_b)
let sh_b = v(xdut.sh_b)
let sh_p = v(xdut.sh_p)
wrdata transitions.txt vddio pad gn_a gp_a sh_a gn_b gp_b sh_b sh_p

* SUPPLY AND INPUT CURRENT DURING PARK TO B
let vddio_ma = -i(vvddio) * 1e3
let input_b_ma = abs(i(vsrc_b)) * 1e3
meas tran vddio_peak_ma max vddio_ma from=2.0u to=3.0u
meas tran input_b_peak_ma max input_b_ma from=2.0u to=3.0u
let npn_ma = abs(i(vnpn)) * 1e3
meas tran npn_peak_ma max npn_ma
.endc
.end
