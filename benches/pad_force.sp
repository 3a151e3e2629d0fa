Joitap pad forced towards 8 V with +100 uA compliance, every supply at 0 V

.include $ROOT/benches/pdown.inc

.control
set num_threads=1
option abstol=1e-9 reltol=1e-3 vntol=1e-4 gmin=1e-11
save v(pad) v(force_v) i(vam_p) i(vam_a) i(vam_b) v(xpath.com) v(xpath.nw_c) v(xpath.mid_a) v(xpath.gp2_a)

* SUPPLIES AND PINS
* VDDIO held at 0 V, VCORE at 0 V, both inputs at 0 V through 1 kohm, the
* pad driven by the tester alone.
alter rvio_sw r = 1
alter rsrc_p r = 1e9
alter esrc_p gain = 0
alter esrc_a gain = 0
alter esrc_b gain = 0
alter vforce_i dc = 100
alter @vforce_i[pwl] = [ 0 100 1 100 ]

* SWEEP
* The compliance rises at 4 V/ms. Where the throws snap back ngspice may
* stop with a timestep too small (7.62 V at tt, 7.72 V at ss_cold_3v0), so
* the sweep is read up to its last point.
alter @vforce_v[pwl] = [ 0 0 2m 8 ]
tran 10u 2.1m 0 10u uic
let last = length(time) - 1
let pad_last = v(pad)[last]
let in_na = max(abs(i(vam_a)), abs(i(vam_b))) * 1e9
let leak_10 = vecmin(v(pad) + 100 * (in_na lt 10))
let leak_100 = vecmin(v(pad) + 100 * (in_na lt 100))
let in_last = in_na[last]
echo "pad_force: sweep reached $&pad_last V, inputs $&in_last nA there"
if leak_10 lt 100
  echo "pad_force: inputs pass 10 nA at $&leak_10 V"
else
  echo "pad_force: inputs stay under 10 nA over the sweep"
end
if leak_100 lt 100
  echo "pad_force: inputs pass 100 nA at $&leak_100 V"
else
  echo "pad_force: inputs stay under 100 nA over the sweep"
end
wrdata pad_force_sweep.txt v(pad) i(vam_a) i(vam_b) v(xpath.nw_c) v(xpath.mid_a) v(xpath.gp2_a) v(xpath.com)

* OPERATING POINTS
* An operating point at each compliance finds where the forced 100 uA
* settles, and beyond the snap that is a state in which the throws conduct.
foreach compliance 6.0 6.25 6.5 6.6 6.7 6.8 6.9 7.0 7.25 7.5 7.75 8.0
  alter vforce_v dc = $compliance
  op
  let pad_op = v(pad)
  let well_op = v(xpath.com) - v(xpath.nw_c)
  let in_op = max(abs(i(vam_a)), abs(i(vam_b))) * 1e6
  echo "pad_force: compliance $compliance V, pad $&pad_op V, nw_c $&well_op V below COM, inputs up to $&in_op uA"
end
.endc

.end
