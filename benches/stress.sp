Joitap electrical stress over throw changes and continuity, whole mux

* SUPPLIES
vvddio vddio 0 {vddio}
vvcore vcore 0 {vdd}
* The buffers' supply is defined ahead of the circuit: with it after the
* controller, ngspice takes twice the Newton iterations a step.
vdrive vdrv 0 {vdd}

* SIGNAL SOURCES AND PAD LOAD
* IN_A at the bottom of the range, IN_B at the top, 1 kohm source each, so
* every make swings the pad across the whole range.
vsrc_a src_a 0 0.2
rsrc_a src_a in_a 1k
vsrc_b src_b 0 {vddio-0.2}
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* TESTER CURRENT FORCE
* In continuity: +100 uA from 5.0 us, -100 uA from 5.9 us
iforce 0 pad pwl(0 0 5.0u 0 5.01u 100u 5.8u 100u 5.81u 0 5.9u 0 5.91u -100u 6.7u -100u 6.71u 0)

* R_SERIES REPLICA
* The extracted core has no node inside R_series, so a copy of its two legs
* is held at the same terminal voltages and its current is read.
ecom_rep com_rep 0 xdut.xana.com 0 1
epad_rep pad_rep 0 pad 0 1
vrs_rep com_rep com_meas 0
xrs_rep0 com_meas pad_rep 0 sky130_fd_pr__res_high_po w=5.73 l=5.8
xrs_rep1 com_meas pad_rep 0 sky130_fd_pr__res_high_po w=5.73 l=5.8

* CLOCK BURSTS
* 50 MHz; each burst starts on a rising edge 102 ns before its STATE edge and
* runs six edges past the controller's code change (the 5th edge from settled
* park, the 11th between a throw and another state), as in the change deck.
xclk0 clk_sum0 0 tester_burst start=0.125u period=20n count=25
xclk1 clk_sum1 clk_sum0 tester_burst start=0.925u period=20n count=17
xclk2 clk_sum2 clk_sum1 tester_burst start=1.925u period=20n count=23
xclk3 clk_sum3 clk_sum2 tester_burst start=2.925u period=20n count=23
xclk4 clk_sum4 clk_sum3 tester_burst start=3.925u period=20n count=23
xclk5 clk_raw clk_sum4 tester_burst start=6.725u period=20n count=23

* RESET, KEY AND STATE
* key 4'hA throughout; state: park, then 10 (B) at 1.027 us, 01 (A) at
* 2.027 us, 10 at 3.027 us, 11 (continuity) at 4.027 us, 00 at 6.827 us
vrst rst_d 0 pwl(0 0 0.3u 0 0.301u {vdd})
vkey3 key3_d 0 {vdd}
vkey2 key2_d 0 0
vkey1 key1_d 0 {vdd}
vkey0 key0_d 0 0
vstate1 state1_d 0 pwl(0 0 1.027u 0 1.028u {vdd} 2.027u {vdd} 2.028u 0 3.027u 0 3.028u {vdd} 6.827u {vdd} 6.828u 0)
vstate0 state0_d 0 pwl(0 0 2.027u 0 2.028u {vdd} 3.027u {vdd} 3.028u 0 4.027u 0 4.028u {vdd} 6.827u {vdd} 6.828u 0)

* TESTER BUFFERS AND DEVICE UNDER TEST
.include $ROOT/benches/tester.inc

.tran 0.2n 7.85u 0 5n

.control
set num_threads=1
set dut = xdut.xana
save v(pad) v(vddio) v(vcore) v(in_a) v(in_b) i(vvddio) i(vrs_rep)
+ v(xdut.xana.com) v(xdut.xana.mid_a) v(xdut.xana.mid_b)
+ v(xdut.xana.gn_a) v(xdut.xana.gp_a) v(xdut.xana.gp2_a) v(xdut.xana.sh_a)
+ v(xdut.xana.gn_b) v(xdut.xana.gp_b) v(xdut.xana.gp2_b) v(xdut.xana.sh_b) v(xdut.xana.sh_p)
+ v(xdut.xana.xbbm.hold_g) v(xdut.xana.xbbm.hold_s) v(xdut.xana.xbbm.cont) v(xdut.xana.xbbm.cont_n)
+ v(xdut.xana.nw_c) v(xdut.xana.vok) v(xdut.xana.xwell.p1g_c)
+ v(xdut.xana.xbbm.pu2_a) v(xdut.xana.xbbm.pu2_b) v(xdut.xana.xbbm.gpa_pre) v(xdut.xana.xbbm.gpb_pre)
+ v(xdut.xana.xbbm.xsgp2a.s) v(xdut.xana.xbbm.xsgp2b.s)
+ v(xdut.xana.xbbm.xp2fa.kick) v(xdut.xana.xbbm.xp2fb.kick) v(xdut.xana.xbbm.xp2fa.top) v(xdut.xana.xbbm.xp2fb.top)
+ @q.xdut.xana.xqca1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic] @q.xdut.xana.xqcb1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
+ @q.xdut.xana.xqia1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic] @q.xdut.xana.xqib1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
run

* R_SERIES AND VDDIO OVER EACH CHANGE
* Windows of 1 us from each STATE edge: park to B, B to A, A to B, B to
* continuity, continuity to park. Both legs are 5.73 um wide.
let rs_ma = i(vrs_rep) * 1e3
let rs_abs_ma = abs(rs_ma)
let vddio_ma = -i(vvddio) * 1e3
let rs_peak_ma = 0
let rs_dc_ma = 0
let rs_rms_ma = 0
let vddio_peak_ma = 0
let vddio_charge_pc = 0
foreach edge 1.027u 2.027u 3.027u 4.027u 6.827u
  let w_on = (time ge $edge) and (time lt $edge + 1u)
  let w_dc = integ(rs_ma * w_on)
  let w_ms = integ(rs_ma * rs_ma * w_on)
  let w_vq = integ(vddio_ma * w_on)
  let w_last = length(w_dc) - 1
  let rs_peak_ma = max(rs_peak_ma, vecmax(rs_abs_ma * w_on))
  let rs_dc_ma = max(rs_dc_ma, abs(w_dc[w_last]) / 1u)
  let rs_rms_ma = max(rs_rms_ma, sqrt(w_ms[w_last] / 1u))
  let vddio_peak_ma = max(vddio_peak_ma, vecmax(vddio_ma * w_on))
  let vddio_charge_pc = max(vddio_charge_pc, w_vq[w_last] * 1e9)
end
let rs_width_um = 2 * 5.73
let rseries_peak_ma = rs_peak_ma
let rseries_dc_ma = rs_dc_ma
let rseries_rms_ma = rs_rms_ma
let rseries_peak_ma_per_um = rs_peak_ma / rs_width_um
let rseries_dc_ma_per_um = rs_dc_ma / rs_width_um
let rseries_rms_ma_per_um = rs_rms_ma / rs_width_um

* PARASITIC NPN
* The six units at each n+ are equal; one of each is read.
let npn_com_a = vecmax(abs(@q.xdut.xana.xqca1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_com_b = vecmax(abs(@q.xdut.xana.xqcb1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_in_a = vecmax(abs(@q.xdut.xana.xqia1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_in_b = vecmax(abs(@q.xdut.xana.xqib1.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]))
let npn_peak_ma = 6e3 * max(max(npn_com_a, npn_com_b), max(npn_in_a, npn_in_b))

* GATE TO CHANNEL, SIGNAL PATH
* As for the gp2 drive: an nfet's gate against the lower of its terminals, a
* pfet's against the higher, which bounds the channel whenever one forms.
* The gate against either terminal in both directions is printed apart, since
* an off pfet at VDDIO sees COM a diode drop below VSS across its overlap.
* Changes up to 4.9 us, continuity with forcing after.
let g_vio = v(vddio)
let g_zero = 0 * g_vio
let g_com = v(xdut.xana.com)
let g_change = (time lt 4.9u)
let g_cont = (time ge 4.9u) and (time lt 6.827u)
let g_path = 0 * g_vio
let g_any = 0 * g_vio
foreach side a b
  let g_in = v(in_$side)
  let g_mid = v(xdut.xana.mid_$side)
  let g_gn = v(xdut.xana.gn_$side)
  let g_gp = v(xdut.xana.gp_$side)
  let g_gp2 = v(xdut.xana.gp2_$side)
  let g_sh = v(xdut.xana.sh_$side)
  let g_n1 = g_gn - (g_in + g_mid - abs(g_in - g_mid)) / 2
  let g_n2 = g_gn - (g_com + g_mid - abs(g_com - g_mid)) / 2
  let g_p1 = (g_in + g_mid + abs(g_in - g_mid)) / 2 - g_gp
  let g_p2 = (g_com + g_mid + abs(g_com - g_mid)) / 2 - g_gp2
  let g_nsh = g_sh - (g_mid + g_zero - abs(g_mid - g_zero)) / 2
  let g_path = max(g_path, max(max(g_n1, g_n2), max(max(g_p1, g_p2), g_nsh)))
  let g_t1 = max(max(abs(g_gn - g_in), abs(g_gn - g_mid)), max(abs(g_gp - g_in), abs(g_gp - g_mid)))
  let g_t2 = max(abs(g_gn - g_com), max(abs(g_gp2 - g_com), abs(g_gp2 - g_mid)))
  let g_any = max(g_any, max(max(g_t1, g_t2), max(abs(g_sh - g_mid), abs(g_sh))))
end
let g_sp = v(xdut.xana.sh_p)
let g_pad = v(pad)
let g_path = max(g_path, g_sp - (g_pad + g_zero - abs(g_pad - g_zero)) / 2)
let g_any = max(g_any, max(abs(g_sp - g_pad), abs(g_sp)))
let path_change = vecmax(g_path * g_change)
let path_cont = vecmax(g_path * g_cont)
let gate_terminal_v = vecmax(g_any)

* GATE TO CHANNEL, GP2 DRIVE
set stress_from = 0
set stress_to = 4.9u
.include $ROOT/benches/drive_stress.inc
let drive_change = drive_stress_v
set stress_from = 4.9u
set stress_to = 6.827u
.include $ROOT/benches/drive_stress.inc
let drive_cont = drive_stress_v

let gate_channel_change_v = max(path_change, drive_change)
let gate_channel_cont_v = max(path_cont, drive_cont)
let gate_channel_v = max(gate_channel_change_v, gate_channel_cont_v)

print rseries_peak_ma rseries_dc_ma rseries_rms_ma
print rseries_peak_ma_per_um rseries_dc_ma_per_um rseries_rms_ma_per_um
print vddio_peak_ma vddio_charge_pc npn_peak_ma
print gate_channel_change_v gate_channel_cont_v gate_channel_v gate_terminal_v
.endc
.end
