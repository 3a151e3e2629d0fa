Joitap power-up in both supply orders and VCORE dropouts

.include $ROOT/cells/joitap.spice

* SUPPLY SEQUENCE
* VDDIO first (0-20 us), then VCORE (25-45 us); power down VCORE first (55-65 us),
* then VDDIO (70-90 us); VCORE first (95-115 us), then VDDIO (120-140 us).
* Dropouts: VCORE to 0 and back while throw A (150-170 us) and throw B (180-200 us) are held.
vvddio vddio 0 pwl(0 0 20u {vddio} 70u {vddio} 90u 0 120u 0 140u {vddio})
vvcore vcore 0 pwl(0 0 25u 0 45u {vdd} 55u {vdd} 65u 0 95u 0 115u {vdd}
+ 152u {vdd} 155u 0 160u 0 165u {vdd} 182u {vdd} 185u 0 190u 0 195u {vdd})
vdrive vdrv 0 {vdd}

* SIGNAL SOURCES AND PAD LOAD
vsrc_a src_a 0 pwl(0 0 20u 1.2 70u 1.2 90u 0 120u 0 140u 1.2)
rsrc_a src_a in_a 1k
vsrc_b src_b 0 pwl(0 0 20u 2.0 70u 2.0 90u 0 120u 0 140u 2.0)
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* CLOCK BURSTS AFTER EACH RESET RELEASE
vclk0 clk_sum0 0 pulse(0 {vdd} 48.025u 1n 1n 24n 50n 30)
vclk1 clk_sum1 clk_sum0 pulse(0 {vdd} 143.025u 1n 1n 24n 50n 30)
vclk2 clk_sum2 clk_sum1 pulse(0 {vdd} 146.025u 1n 1n 24n 50n 30)
vclk3 clk_sum3 clk_sum2 pulse(0 {vdd} 170.025u 1n 1n 24n 50n 30)
vclk4 clk_raw clk_sum3 pulse(0 {vdd} 200.025u 1n 1n 24n 50n 30)
xclkbuf clk_raw 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* RESET, KEY AND STATE
* RST_N is low until both supplies are valid and again for each VCORE dropout.
* The key is wrong (locked) through both power-ups with throw A requested; it is
* 4'hA from 146 us to 200 us, requesting A and then B (from 168 us), so that each
* dropout starts from a closed throw.
vrst rst_d 0 pwl(0 0 47u 0 47.001u {vdd} 55u {vdd} 55.001u 0 142u 0 142.001u {vdd}
+ 151u {vdd} 151.001u 0 169u 0 169.001u {vdd} 181u {vdd} 181.001u 0 199u 0 199.001u {vdd})
vkey3 key3_d 0 pwl(0 0 146u 0 146.001u {vdd} 200u {vdd} 200.001u 0)
vkey2 key2_d 0 0
vkey1 key1_d 0 pwl(0 0 146u 0 146.001u {vdd} 200u {vdd} 200.001u 0)
vkey0 key0_d 0 0
vstate1 state1_d 0 pwl(0 0 168u 0 168.001u {vdd})
vstate0 state0_d 0 pwl(0 {vdd} 168u {vdd} 168.001u 0)
xbrst rst_d 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbkey3 key3_d 0 0 vdrv vdrv key3 sky130_fd_sc_hd__buf_2
xbkey2 key2_d 0 0 vdrv vdrv key2 sky130_fd_sc_hd__buf_2
xbkey1 key1_d 0 0 vdrv vdrv key1 sky130_fd_sc_hd__buf_2
xbkey0 key0_d 0 0 vdrv vdrv key0 sky130_fd_sc_hd__buf_2
xbstate1 state1_d 0 0 vdrv vdrv state1 sky130_fd_sc_hd__buf_2
xbstate0 state0_d 0 0 vdrv vdrv state0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vddio vcore 0 pad in_a in_b clk rst_n key3 key2 key1 key0 state1 state0 joitap

.tran 1n 203u 0 50n

.control
set num_threads=1
save v(vddio) v(vcore) v(pad) v(xdut.vlow) v(xdut.c0) v(xdut.c1)
+ v(xdut.gn_a) v(xdut.gp_a) v(xdut.gn_b) v(xdut.gp_b)
run

* TIME WITH A THROW MADE
* A throw is legitimately closed only while unlocked with VCORE up: from the
* unlock at 146 us until the reset at 151 us, and from the reset release at
* 169 us until the reset at 181 us.
let vio = v(vddio)
let made_a = (v(xdut.gn_a) gt 0.4) or (v(xdut.gp_a) lt vio - 0.4)
let made_b = (v(xdut.gn_b) gt 0.4) or (v(xdut.gp_b) lt vio - 0.4)
let legit_a = (time ge 146u) and (time lt 151.2u)
let legit_b = (time ge 169u) and (time lt 181.2u)
let stray = ((made_a and not legit_a) or (made_b and not legit_b)) and (vio gt 1.0)
meas tran stray_s integ stray
let closed_ns = stray_s * 1e9

* BOTH THROWS WORK BETWEEN DROPOUTS
meas tran pad_a find v(pad) at=150u
meas tran pad_b find v(pad) at=180u

* DETECTOR RELEASE AND SHIFTER OUTPUTS
meas tran release_v find v(vcore) when v(xdut.vlow)=0.5 fall=1
let release_mv = release_v * 1e3
meas tran shifter0_v find v(xdut.c0) at=47u
meas tran shifter1_v find v(xdut.c1) at=47u
let shifter0_mv = shifter0_v * 1e3
let shifter1_mv = shifter1_v * 1e3
print closed_ns release_mv shifter0_mv shifter1_mv pad_a pad_b
.endc
.end
