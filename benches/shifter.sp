Joitap shifter: one level shifter on the decoder's input, its flip, hold and clear

* EDGES AND IDLE CURRENT
* Registered flop output with 1 ns edges through the flop's output resistance.
vsupcore vcore 0 {vdd}
vsupio vddio 0 {vddio}
vin in_flop 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
rin in_flop in 1k
vclr clr 0 pwl(0 {vddio} 20n {vddio} 21n 0)
xls in clr out vcore vddio 0 joitap_ls
* The decoder's input is about 15 fF, charge over swing, plus estimated wire.
cout out 0 20f

* VCORE RETURN AND CLEAR
* A second shifter latches out = 1, loses VCORE with its input, and sees
* VCORE ramp back with the input low: the level at which the complement pulls
* the latch back is the one the VCORE detector must cover. Then it latches
* out = 1 again, loses VCORE, and is cleared by clr alone.
vsupio2 vddio2 0 {vddio}
vcore2 vcore2 0 pwl(0 {vdd} 100n {vdd} 110n 0 200n 0 2200n {vdd} 2500n {vdd} 2510n 0)
vin2 in2_flop 0 pwl(0 0 5n 0 6n {vdd} 100n {vdd} 110n 0 2300n 0 2301n {vdd} 2500n {vdd} 2510n 0)
rin2 in2_flop in2 1k
vclr2 clr2 0 pwl(0 0 2600n 0 2601n {vddio} 2700n {vddio} 2701n 0)
xls2 in2 clr2 out2 vcore2 vddio2 0 joitap_ls
cout2 out2 0 20f

.control
tran 0.05n 2800n
let vio = v(vddio)[0]
let vc = v(vcore)[0]
let half_io = vio / 2
let half_core = vc / 2
let idd = -i(vsupio) - i(vsupcore)

* Sentinels: a failed measure leaves its sentinel and voids the run.
let shifter_rise = -1e30
let shifter_fall = -1e30
let idle_high = -1e30
let idle_low = -1e30
let flip_at = -1e30
meas tran shifter_rise trig v(in) val=$&half_core rise=1 targ v(out) val=$&half_io rise=1
meas tran shifter_fall trig v(in) val=$&half_core fall=1 targ v(out) val=$&half_io fall=1
meas tran idle_high avg idd from=250n to=290n
meas tran idle_low avg idd from=450n to=490n
meas tran flip_at when v(out2)=$&half_io fall=1 from=200n to=2300n
if shifter_rise < 0 or shifter_fall < 0 or idle_high < -1e29 or idle_low < -1e29 or flip_at < 0
  echo "error: a shifter measure failed"
  quit 1
end
let shifter_rise_ns = shifter_rise * 1e9
let shifter_fall_ns = shifter_fall * 1e9
let shifter_idle_na = max(abs(idle_high), abs(idle_low)) * 1e9
let shifter_flip_vcore_v = vc * (flip_at - 200e-9) / 2000e-9

* LEVEL CHECKS
let out_high = -1e30
let out_low = -1e30
let out2_held = -1e30
let out2_set = -1e30
let out2_cleared = -1e30
meas tran out_high find v(out) at=290n
meas tran out_low find v(out) at=490n
meas tran out2_held find v(out2) at=190n
meas tran out2_set find v(out2) at=2590n
meas tran out2_cleared find v(out2) at=2690n
if out_high < -1e29 or out_low < -1e29 or out2_held < -1e29 or out2_set < -1e29 or out2_cleared < -1e29
  echo "error: a level measure failed"
  quit 1
end
let shifter_flip = 0
let shifter_hold = 0
let shifter_clr = 0
if out_high > 0.9 * vio and out_low < 0.1 * vio
  let shifter_flip = 1
end
if out2_held > 0.9 * vio
  let shifter_hold = 1
end
if out2_set > 0.9 * vio and out2_cleared < 0.1 * vio
  let shifter_clr = 1
end

echo "shifter_rise_ns = $&shifter_rise_ns"
echo "shifter_fall_ns = $&shifter_fall_ns"
echo "shifter_flip = $&shifter_flip"
echo "shifter_idle_na = $&shifter_idle_na"
echo "shifter_hold = $&shifter_hold"
echo "shifter_clr = $&shifter_clr"
echo "shifter_flip_vcore_v = $&shifter_flip_vcore_v"
.endc

.end
