Joitap power-up in both supply orders and VCORE dropouts

* SUPPLY SEQUENCE
* VDDIO first (0-20 us), then VCORE (25-45 us); power down VCORE first (55-65 us),
* then VDDIO (70-90 us); VCORE first (95-115 us), then VDDIO (120-140 us).
* Dropouts: VCORE to 0 and back while throw A (150-170 us) and throw B (180-200 us) are held.
vvddio vddio 0 pwl(0 0 20u {vddio} 70u {vddio} 90u 0 120u 0 140u {vddio})
vdrive vdrv 0 {vdd}
vvcore vcore 0 pwl(0 0 25u 0 45u {vdd} 55u {vdd} 65u 0 95u 0 115u {vdd}
+ 152u {vdd} 155u 0 160u 0 165u {vdd} 182u {vdd} 185u 0 190u 0 195u {vdd})

* SIGNAL SOURCES AND PAD LOAD
vsrc_a src_a 0 pwl(0 0 20u 1.2 70u 1.2 90u 0 120u 0 140u 1.2)
rsrc_a src_a in_a 1k
vsrc_b src_b 0 pwl(0 0 20u 2.0 70u 2.0 90u 0 120u 0 140u 2.0)
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* CLOCK BURSTS AFTER EACH RESET RELEASE
* The code changes on the 10th edge after reset release or unlock, the throw
* follows about 60 ns later and three edges follow that. The locked bursts are
* as long, to show that nothing makes.
xclk0 clk_sum0 0 tester_burst start=48.025u count=14
xclk1 clk_sum1 clk_sum0 tester_burst start=143.025u count=14
xclk2 clk_sum2 clk_sum1 tester_burst start=146.025u count=14
xclk3 clk_sum3 clk_sum2 tester_burst start=170.025u count=14
xclk4 clk_raw clk_sum3 tester_burst start=200.025u count=14

* RESET, KEY AND STATE
* RST_N is low until both supplies are valid and again for each VCORE dropout.
* The key is wrong (locked) through both power-ups with throw A requested; it is
* 4'hA from 146 us on, requesting A, then B (from 168 us), then A again (from
* 196 us), so that each dropout starts from a closed throw and a throw closes
* after each.
vrst rst_d 0 pwl(0 0 47u 0 47.001u {vdd} 55u {vdd} 55.001u 0 142u 0 142.001u {vdd}
+ 151u {vdd} 151.001u 0 169u 0 169.001u {vdd} 181u {vdd} 181.001u 0 199u 0 199.001u {vdd})
vkey3 key3_d 0 pwl(0 0 146u 0 146.001u {vdd})
vkey2 key2_d 0 0
vkey1 key1_d 0 pwl(0 0 146u 0 146.001u {vdd})
vkey0 key0_d 0 0
vstate1 state1_d 0 pwl(0 0 168u 0 168.001u {vdd} 196u {vdd} 196.001u 0)
vstate0 state0_d 0 pwl(0 {vdd} 168u {vdd} 168.001u 0 196u 0 196.001u {vdd})

* TESTER BUFFERS AND DEVICE UNDER TEST
.include $ROOT/benches/tester.inc

* With no tmax given, the step bound is tstep, or a fiftieth of the run
* where nostepsizelimit is set.
.tran 50n 203u

.control
set num_threads=1
save v(vddio) v(vcore) v(pad) v(in_a) v(in_b) v(xdut.xana.vlow) v(xdut.xana.c0) v(xdut.xana.c1) v(xdut.xana.com)
+ v(xdut.xana.gn_a) v(xdut.xana.gp_a) v(xdut.xana.gp2_a) v(xdut.xana.gn_b) v(xdut.xana.gp_b) v(xdut.xana.gp2_b)
+ v(xdut.xana.nw_a) v(xdut.xana.nw_b) v(xdut.xana.nw_c) i(vvcore)

* SOLVER SEGMENTS
* Each reset edge, clock burst and make runs at reltol 1e-4 with the 50 ns
* bound, since with reltol 1e-3 throughout all three throw checks failed at
* ff_cold_5v5. The rest runs at reltol 1e-3, with the step unbounded after
* 120 us, which takes a quarter off the CPU time at tt. Unbounded steps from
* 51 us on moved the VCORE current peak at 100 us by 6 % at tt.
compose seg_end values 46.5u 51u 120u 141.5u 148u 150.5u 152u 167.5u 172.5u 180.5u 182u 195.5u 203u
compose seg_tol values 1e-3 1e-4 1e-3 1e-3 1e-4 1e-3 1e-4 1e-3 1e-4 1e-3 1e-4 1e-3 1e-4
compose seg_bound values 1 1 1 0 1 0 1 0 1 0 1 0 1
let seg = 0
let last = length(seg_end) - 1
while seg le last
  let tol = seg_tol[seg]
  option reltol=$&tol
  if seg_bound[seg]
    unset nostepsizelimit
  else
    set nostepsizelimit
  end
  if seg lt last
    let seg_stop = seg_end[seg] - 10n
    stop when time > $&seg_stop
  end
  if seg eq 0
    run
  else
    resume
  end
  delete all
  let seg = seg + 1
end

* TIME WITH A THROW MADE
* A throw is legitimately closed only while unlocked with VCORE up: from the
* unlock at 146 us until the reset at 151 us, from the reset release at
* 169 us until the reset at 181 us, and from the reset release at 199 us.
* A pfet's off rail is its own well, which is VDDIO while vok is high and
* never below the pfet's channel terminals.
let vio = v(vddio)
let com = v(xdut.xana.com)
let well_c = v(xdut.xana.nw_c)
let top = (well_c + com + abs(well_c - com)) / 2
let made_a = (v(xdut.xana.gn_a) gt 0.4) or (v(xdut.xana.gp_a) lt v(xdut.xana.nw_a) - 0.4) or (v(xdut.xana.gp2_a) lt top - 0.4)
let made_b = (v(xdut.xana.gn_b) gt 0.4) or (v(xdut.xana.gp_b) lt v(xdut.xana.nw_b) - 0.4) or (v(xdut.xana.gp2_b) lt top - 0.4)
let legit_a = ((time ge 146u) and (time lt 151.2u)) or (time ge 199u)
let legit_b = (time ge 169u) and (time lt 181.2u)
let stray = ((made_a and not legit_a) or (made_b and not legit_b)) and (vio gt 1.0)
let stray_s = -1e30
meas tran stray_s integ stray

* VCORE-ABSENT FLAG
* Time the flag is released (vlow below half of VDDIO) while VCORE is below
* 1.0 V and VDDIO above 1.0 V, over both power-ups and both dropouts.
let released = (v(xdut.xana.vlow) lt vio / 2) and (v(vcore) lt 1.0) and (vio gt 1.0)
let released_s = -1e30
meas tran released_s integ released

* THROW CHECKS
* Throw A before the first dropout, throw B after it, throw A after the second.
let pad_a = -1e30
let in_a1 = -1e30
let pad_b = -1e30
let in_b1 = -1e30
let pad_a2 = -1e30
let in_a2 = -1e30
meas tran pad_a find v(pad) at=150u
meas tran in_a1 find v(in_a) at=150u
meas tran pad_b find v(pad) at=180u
meas tran in_b1 find v(in_b) at=180u
meas tran pad_a2 find v(pad) at=202.9u
meas tran in_a2 find v(in_a) at=202.9u
let fails = 0
if pad_a < -1e29 or in_a1 < -1e29 or abs(pad_a - in_a1) > 0.01
  let fails = fails + 1
end
if pad_b < -1e29 or in_b1 < -1e29 or abs(pad_b - in_b1) > 0.01
  let fails = fails + 1
end
if pad_a2 < -1e29 or in_a2 < -1e29 or abs(pad_a2 - in_a2) > 0.01
  let fails = fails + 1
end

* VCORE CURRENT WITH VDDIO ABSENT
* VCORE first from 95 us, VDDIO still at 0 V until 120 us.
let vcore_ua = abs(i(vvcore)) * 1e6
let vcore_peak = -1e30
let vcore_settled = -1e30
meas tran vcore_peak max vcore_ua from=95u to=120u
meas tran vcore_settled avg vcore_ua from=117u to=119.9u

* DETECTOR RELEASE AND SHIFTER OUTPUTS
let release_v = -1e30
let shifter0_v = -1e30
let shifter1_v = -1e30
meas tran release_v find v(vcore) when v(xdut.xana.vlow)=0.5 fall=1
meas tran shifter0_v find v(xdut.xana.c0) at=47u
meas tran shifter1_v find v(xdut.xana.c1) at=47u

* FIGURES
* A measure that failed keeps its sentinel and prints nothing.
if stray_s > -1e29
  let closed_ns = stray_s * 1e9
  echo "closed_ns = $&closed_ns"
end
if released_s > -1e29
  let flag_release_ns = released_s * 1e9
  echo "flag_release_ns = $&flag_release_ns"
end
echo "fails = $&fails"
if vcore_peak > -1e29
  echo "vcore_first_peak_ua = $&vcore_peak"
end
if vcore_settled > -1e29
  echo "vcore_first_ua = $&vcore_settled"
end
if release_v > -1e29
  let release_mv = release_v * 1e3
  echo "release_mv = $&release_mv"
end
if shifter0_v > -1e29
  let shifter0_mv = shifter0_v * 1e3
  echo "shifter0_mv = $&shifter0_mv"
end
if shifter1_v > -1e29
  let shifter1_mv = shifter1_v * 1e3
  echo "shifter1_mv = $&shifter1_mv"
end
.endc
.end
