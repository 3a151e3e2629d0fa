Joitap whole mux through every state with the controller acting

* SUPPLIES
vvddio vddio 0 {vddio}
vvcore vcore 0 {vdd}
* The buffers' supply is defined ahead of the circuit: with it after the
* controller, ngspice takes twice the Newton iterations a step.
vdrive vdrv 0 {vdd}

* SIGNAL SOURCES AND PAD LOAD
* IN_A is a reference, IN_B a scaled battery sense; 1 kohm source each
vsrc_a src_a 0 1.2
rsrc_a src_a in_a 1k
vsrc_b src_b 0 {vddio-1.0}
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* TESTER CURRENT FORCE
* +100 uA from 7.6 us, -100 uA from 8.7 us; 10 pF takes about 0.4 us to swing
iforce 0 pad pwl(0 0 7.6u 0 7.61u 100u 8.6u 100u 8.61u 0 8.7u 0 8.71u -100u 9.7u -100u 9.71u 0)

* CLOCK BURSTS
* 20 MHz, the slowest controller clock; stopped while states are held.
* The code changes on the 10th edge after reset release or unlock (the locked
* burst is as long, to show that nothing makes), on the 5th edge after a
* request for park, for B after park or for the lock, and on the 11th for
* continuity from B. The throws follow about 60 ns later, and each burst then
* runs three more edges.
xclk0 clk_sum0 0 tester_burst start=0.125u count=18
xclk1 clk_sum1 clk_sum0 tester_burst start=1.625u count=14
xclk2 clk_sum2 clk_sum1 tester_burst start=3.225u count=9
xclk3 clk_sum3 clk_sum2 tester_burst start=4.825u count=9
xclk4 clk_sum4 clk_sum3 tester_burst start=6.425u count=15
xclk5 clk_raw clk_sum4 tester_burst start=9.825u count=9

* RESET, KEY AND STATE
* key: 4'h5 (wrong), 4'hA from 1.6 us, 4'h0 (lock) from 9.8 us
* state: 01 (A), 00 (park) from 3.2 us, 10 (B) from 4.8 us, 11 from 6.4 us
vrst rst_d 0 pwl(0 0 0.3u 0 0.301u {vdd})
vkey3 key3_d 0 pwl(0 0 1.6u 0 1.601u {vdd} 9.8u {vdd} 9.801u 0)
vkey2 key2_d 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vkey1 key1_d 0 pwl(0 0 1.6u 0 1.601u {vdd} 9.8u {vdd} 9.801u 0)
vkey0 key0_d 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vstate1 state1_d 0 pwl(0 0 4.8u 0 4.801u {vdd})
vstate0 state0_d 0 pwl(0 {vdd} 3.2u {vdd} 3.201u 0 6.4u 0 6.401u {vdd})

* TESTER BUFFERS AND DEVICE UNDER TEST
.include $ROOT/benches/tester.inc

* The 5 ns step bound resolves the input current as the forced pad reaches
* its clamp, a peak about 20 ns wide. A 50 ns bound read cont_input_ua 15 %
* low at tt (scratch run). The controller needs the project's reltol of 1e-4:
* with 1e-3 its code stayed at 00 after the unlock at ff_cold_5v5.
.tran 0.2n 11.4u 0 5n

.control
set num_threads=1
set dut = xdut.xana
save v(pad) v(vddio) v(vcore) v(src_a) v(src_b) i(vvddio) i(vvcore) i(vsrc_a) i(vsrc_b)
+ v(xdut.xana.gn_a) v(xdut.xana.gp_a) v(xdut.xana.gp2_a) v(xdut.xana.sh_a)
+ v(xdut.xana.gn_b) v(xdut.xana.gp_b) v(xdut.xana.gp2_b) v(xdut.xana.sh_b) v(xdut.xana.sh_p)
+ v(xdut.xana.com) v(xdut.xana.xbbm.hold_g) v(xdut.xana.xbbm.hold_s) v(xdut.xana.xbbm.cont) v(xdut.xana.xbbm.cont_n)
+ v(xdut.xana.nw_c) v(xdut.xana.vok) v(xdut.xana.xwell.p1g_c)
+ v(xdut.xana.xbbm.pu2_a) v(xdut.xana.xbbm.pu2_b) v(xdut.xana.xbbm.gpa_pre) v(xdut.xana.xbbm.gpb_pre)
+ v(xdut.xana.xbbm.xsgp2a.s) v(xdut.xana.xbbm.xsgp2b.s)
+ v(xdut.xana.xbbm.xp2fa.kick) v(xdut.xana.xbbm.xp2fb.kick) v(xdut.xana.xbbm.xp2fa.top) v(xdut.xana.xbbm.xp2fb.top)
run

* SWITCH STATES BY THE 0.4 V RULE
* TG2's pfet gate is held against the higher of VDDIO and COM.
let vio = v(vddio)
let com = v(xdut.xana.com)
let top = (vio + com + abs(vio - com)) / 2
let made_a = (v(xdut.xana.gn_a) gt 0.4) or (v(xdut.xana.gp_a) lt vio - 0.4) or (v(xdut.xana.gp2_a) lt top - 0.4)
let made_b = (v(xdut.xana.gn_b) gt 0.4) or (v(xdut.xana.gp_b) lt vio - 0.4) or (v(xdut.xana.gp2_b) lt top - 0.4)
let made_shunt = (v(xdut.xana.sh_a) gt 0.4) or (v(xdut.xana.sh_b) gt 0.4) or (v(xdut.xana.sh_p) gt 0.4)

* WINDOWS WHERE A THROW MAY BE MADE
* Each window opens with its request and closes 0.8 us after the next one, which
* covers the controller's synchroniser and park cycles.
let allow_a = (time ge 1.6u) and (time lt 4.0u)
let allow_b = (time ge 4.8u) and (time lt 7.2u)
let forcing = (time ge 7.6u) and (time lt 9.8u)
let stray_a = made_a and not allow_a
let stray_b = made_b and not allow_b
let both_on = made_a and made_b
let open_miss = forcing and (made_a or made_b or made_shunt)
meas tran stray_a_max max stray_a
meas tran stray_b_max max stray_b
meas tran both_on_max max both_on
meas tran open_miss_max max open_miss

* PAD IN EACH STATE
meas tran pad_locked find v(pad) at=1.5u
meas tran pad_a find v(pad) at=3.1u
meas tran src_a_dc find v(src_a) at=3.1u
meas tran pad_park find v(pad) at=4.7u
meas tran pad_b find v(pad) at=6.3u
meas tran src_b_dc find v(src_b) at=6.3u
meas tran pad_plus find v(pad) at=8.55u
meas tran vio_plus find v(vddio) at=8.55u
meas tran pad_minus find v(pad) at=9.65u
meas tran pad_relocked find v(pad) at=11.3u

* IDLE CURRENT, THROW B HELD, CLOCK STOPPED
let supply_ua = -(i(vvddio) + i(vvcore)) * 1e6
meas tran idle_ua avg supply_ua from=6.1u to=6.35u

* INPUT CURRENT WHILE FORCING
let input_ua = abs(i(vsrc_a)) * 1e6
let input_b_ua = abs(i(vsrc_b)) * 1e6
meas tran cont_a_ua max input_ua from=7.6u to=9.8u
meas tran cont_b_ua max input_b_ua from=7.6u to=9.8u
let cont_input_ua = cont_a_ua
if cont_b_ua gt cont_a_ua
  let cont_input_ua = cont_b_ua
end

* CHECKS
let fails = 0
if stray_a_max gt 0.5
  let fails = fails + 1
end
if stray_b_max gt 0.5
  let fails = fails + 1
end
if both_on_max gt 0.5
  let fails = fails + 1
end
if open_miss_max gt 0.5
  let fails = fails + 1
end
if abs(pad_locked) gt 0.01
  let fails = fails + 1
end
if abs(pad_a - src_a_dc) gt 0.01
  let fails = fails + 1
end
if abs(pad_park) gt 0.01
  let fails = fails + 1
end
if abs(pad_b - src_b_dc) gt 0.01
  let fails = fails + 1
end
if (pad_plus - vio_plus lt 0.3) or (pad_plus - vio_plus gt 1.0)
  let fails = fails + 1
end
if (pad_minus lt -1.0) or (pad_minus gt -0.3)
  let fails = fails + 1
end
if abs(pad_relocked) gt 0.01
  let fails = fails + 1
end
* GATE-TO-CHANNEL VOLTAGE OF THE GP2 DRIVE
* Taken while the tester forces the pad. Outside continuity the drive is
* rail-to-rail logic at VDDIO, whose switching edges ring some tens of mV
* past the rails.
set stress_from = 7.6u
set stress_to = 9.8u
.include $ROOT/benches/drive_stress.inc

print fails idle_ua cont_input_ua drive_stress_v
.endc
.end
