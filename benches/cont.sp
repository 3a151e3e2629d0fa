Joitap continuity with a forced pad current, settled, both throws

* Code 11, continuity: every switch open
.param code0=1 code1=1
.include $ROOT/benches/static.inc

* SOURCES AND PAD LOAD
vsrc_a src_a 0 0.2
rsrc_a src_a in_a 1k
vsrc_b src_b 0 0.2
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* TESTER CURRENT FORCE
* Set by alter for the operating points; the transient forces +100 uA from
* 1 us and -100 uA from 0.5 ms, each held for half a millisecond.
iforce 0 pad dc 0 pwl(0 0 1u 0 1.01u 100u 500u 100u 500.01u -100u 1m -100u)

.control
set num_threads=1
set dut = xpath
op
let vtop = v(vddio) - 0.2
set vtop = "$&vtop"
set op_ua = 0
set op_stress = 0
set op_lag = 0
set op_points = 0
set op_lift = -1

* OPERATING POINTS
* Each input low or high, +100 uA and -100 uA.
foreach level_a 0.2 $vtop
  foreach level_b 0.2 $vtop
    alter vsrc_a dc = $level_a
    alter vsrc_b dc = $level_b
    foreach force 100u -100u
      alter iforce dc = $force
      op
      let in_ua = max(abs(i(vsrc_a)), abs(i(vsrc_b))) * 1e6
      let pad_v = v(pad)
      let top = max(v(vddio), v(xpath.com))
      let lag = max(top - v(xpath.gp2_a), top - v(xpath.gp2_b))
      let lift_mv = (v(xpath.nw_c) - v(vddio)) * 1e3
      echo "inputs $level_a and $level_b V, force $force: $&in_ua uA, pad $&pad_v V, gp2 $&lag V below the higher of VDDIO and COM"
.include $ROOT/benches/drive_stress.inc
      let worst_ua = max($op_ua, in_ua)
      let worst_stress = max($op_stress, drive_stress_v)
      let worst_lag = max($op_lag, lag)
      let worst_lift = max($op_lift, lift_mv)
      let count = $op_points + 1
      set op_ua = "$&worst_ua"
      set op_stress = "$&worst_stress"
      set op_lag = "$&worst_lag"
      set op_lift = "$&worst_lift"
      set op_points = "$&count"
    end
  end
end

* TRANSIENT CHECK
* Inputs low; the last 50 us of each hold must read as the operating point.
alter vsrc_a dc = 0.2
alter vsrc_b dc = 0.2
tran 0.1u 1m 0 10u
let in_ua = max(abs(i(vsrc_a)), abs(i(vsrc_b))) * 1e6
meas tran plus_ua max in_ua from=450u to=500u
meas tran minus_ua max in_ua from=950u to=1m
meas tran plus_pad find v(pad) at=500u
meas tran minus_pad find v(pad) at=1m
let lift_tran = (v(xpath.nw_c) - v(vddio)) * 1e3
meas tran plus_lift max lift_tran from=450u to=500u
.include $ROOT/benches/drive_stress.inc
let held_ua = max(plus_ua, minus_ua)

* FIGURES
* Every operating point and both holds must have run, with the pad a diode
* drop outside the rails, or no figure is printed.
let vio = v(vddio)[0]
let ok = ($op_points eq 8) and (plus_pad gt vio + 0.3) and (minus_pad lt -0.3)
if ok
  let cont_settled_ua = max($op_ua, held_ua)
  let cont_stress_v = max($op_stress, drive_stress_v)
  echo "cont_settled_ua = $&cont_settled_ua"
  echo "cont_stress_v = $&cont_stress_v"
  echo "gp2_lag_v = $op_lag"
  let well_lift_mv = max($op_lift, plus_lift)
  echo "well_lift_mv = $&well_lift_mv"
else
  echo "continuity check failed: $op_points operating points, pad $&plus_pad and $&minus_pad V"
end
.endc

.end
