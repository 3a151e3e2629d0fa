* Whole-mux throw changes with the controller acting; the deck that
* includes this sets the controller clock.

* SUPPLIES
vvddio vddio 0 {vddio}
vvcore vcore 0 {vdd}
* The buffers' supply is defined ahead of the circuit: with it after the
* controller, ngspice takes twice the Newton iterations a step.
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
* The deck sets clock_period. Bursts 1 to 5 start on a rising edge 102 ns
* before their STATE edge, so STATE moves 2 ns after an edge at 20 and at
* 50 MHz and the controller waits the longest for it.
* The code changes on the 10th edge after reset release for the first make,
* on the 11th after STATE for a throw-to-throw change and on the 5th for a
* change into or out of park, where the park count has run out on the edges
* before STATE. The throws follow about 60 ns later through the BBM delay, and
* each burst then runs three more edges.
.param edges_before_reset={floor((0.301e-6-0.125e-6)/clock_period)+1}
.param edges_before_state={floor((2.027e-6-1.925e-6)/clock_period)+1}
.param edges_to_make={floor(60e-9/clock_period+0.5)+3}
.param burst_first={edges_before_reset+10+edges_to_make}
.param burst_throw={edges_before_state+11+edges_to_make}
.param burst_park={edges_before_state+5+edges_to_make}
xclk0 clk_sum0 0 tester_burst start=0.125u period={clock_period} count={burst_first}
xclk1 clk_sum1 clk_sum0 tester_burst start=1.925u period={clock_period} count={burst_throw}
xclk2 clk_sum2 clk_sum1 tester_burst start=4.425u period={clock_period} count={burst_throw}
xclk3 clk_sum3 clk_sum2 tester_burst start=6.925u period={clock_period} count={burst_park}
xclk4 clk_sum4 clk_sum3 tester_burst start=7.925u period={clock_period} count={burst_park}
xclk5 clk_raw clk_sum4 tester_burst start=8.925u period={clock_period} count={burst_park}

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

* TESTER BUFFERS AND DEVICE UNDER TEST
.include $ROOT/benches/tester.inc

.tran 0.2n 10u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(vddio) i(vvddio) i(vsrc_b) v(xdut.xana.com)
+ v(xdut.xana.gn_a) v(xdut.xana.gp_a) v(xdut.xana.gp2_a) v(xdut.xana.sh_a)
+ v(xdut.xana.gn_b) v(xdut.xana.gp_b) v(xdut.xana.gp2_b) v(xdut.xana.sh_b) v(xdut.xana.sh_p)
+ @q.xdut.xana.xqca1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic] @q.xdut.xana.xqcb1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
+ @q.xdut.xana.xqia1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic] @q.xdut.xana.xqib1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
run

* RECORD FOR THE TRANSITION FIGURES
let vddio = v(vddio)
let pad = v(pad)
let com = v(xdut.xana.com)
let gn_a = v(xdut.xana.gn_a)
let gp_a = v(xdut.xana.gp_a)
let gp2_a = v(xdut.xana.gp2_a)
let sh_a = v(xdut.xana.sh_a)
let gn_b = v(xdut.xana.gn_b)
let gp_b = v(xdut.xana.gp_b)
let gp2_b = v(xdut.xana.gp2_b)
let sh_b = v(xdut.xana.sh_b)
let sh_p = v(xdut.xana.sh_p)
wrdata transitions.txt vddio pad com gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p

* SUPPLY AND INPUT CURRENT DURING PARK TO B
let vddio_ma = -i(vvddio) * 1e3
let input_b_ma = abs(i(vsrc_b)) * 1e3
meas tran vddio_peak_ma max vddio_ma from=2.0u to=3.0u
meas tran input_b_peak_ma max input_b_ma from=2.0u to=3.0u

* PARASITIC NPN
* The six units at each n+ are equal; one of each is read.
let npn_com_a = vecmax(abs(@q.xdut.xana.xqca1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_com_b = vecmax(abs(@q.xdut.xana.xqcb1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_in_a = vecmax(abs(@q.xdut.xana.xqia1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_in_b = vecmax(abs(@q.xdut.xana.xqib1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_peak_ma = 6e3 * max(max(npn_com_a, npn_com_b), max(npn_in_a, npn_in_b))
print npn_peak_ma
.endc
.end
