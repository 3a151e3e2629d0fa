Joitap on-path resistance, internal node to pad, both throws

.param code0=0 code1=0
.include $ROOT/benches/static.inc

* SWEEP
* Each sweep is a slow ramp of one source in a transient, 1 ms a 20 mV step,
* from 0.2 V to VDDIO - 0.2 V. In the HSPICE compatibility mode that sign-off
* runs, ngspice falls back to gmin stepping at nearly every point of a .dc
* sweep of this circuit (about 480 Newton iterations a point at tt in a scratch
* run, against about 20 without that mode), while each time step of a ramp
* starts from the last solution. At 20 V/s the pad's 10 pF draws 0.2 nA
* against the 10 uA test current, and the chord takes out even that, since
* both ramps move alike.
.param vtop={vddio-0.2} vhalf={vddio/2} steps={floor((vddio-0.4)/0.02+0.5)}
.param tramp={steps*1m}

* SOURCES AND PAD LOAD
vsrc_a src_a 0 dc 0.2 pwl(0 0.2 {tramp} {vtop})
rsrc_a src_a in_a 1k
vsrc_b src_b 0 dc {vhalf} pwl(0 {vhalf} {tramp} {vhalf})
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* TEST CURRENT
* Drawn from the pad at -10 uA, then +10 uA. The chord between the two points is
* the resistance, and the load, leakage and off throw drop out of it.
itest pad 0 0

.control
set num_threads=1
save v(vddio) v(vcore) v(in_a) v(in_b) v(pad)
op
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let vcode = v(vcore)
let points = floor((vtop - 0.2)/0.02 + 0.5) + 1
let tramp = (points - 1) * 1m
let imid = floor((vhalf - 0.2)/0.02 + 0.5)
set vtop = "$&vtop"
set vhalf = "$&vhalf"
set vcode = "$&vcode"
set points = "$&points"
set tramp = "$&tramp"
set imid = "$&imid"

* THROW A
alter vk0 dc = $vcode
alter vk1 dc = 0
alter itest dc = -10u
tran 1m $tramp 0 1m
linearize v(in_a) v(pad)
set low = $curplot
alter itest dc = 10u
tran 1m $tramp 0 1m
linearize v(in_a) v(pad)
let ron_a = ((v(in_a) - v(pad)) - ({$low}.v(in_a) - {$low}.v(pad))) / (({$low}.v(in_a) - v(in_a))/1k)
let count_a = length(ron_a)
let min_a = vecmin(ron_a)
let max_a = vecmax(ron_a)
let mid_a = ron_a[$imid]
set count_a = "$&count_a"
set min_a = "$&min_a"
set max_a = "$&max_a"
set mid_a = "$&mid_a"

* THROW B
alter vk0 dc = 0
alter vk1 dc = $vcode
alter @vsrc_a[pwl] = [ 0 $vhalf $tramp $vhalf ]
alter @vsrc_b[pwl] = [ 0 0.2 $tramp $vtop ]
alter itest dc = -10u
tran 1m $tramp 0 1m
linearize v(in_b) v(pad)
set low = $curplot
alter itest dc = 10u
tran 1m $tramp 0 1m
linearize v(in_b) v(pad)
let ron_b = ((v(in_b) - v(pad)) - ({$low}.v(in_b) - {$low}.v(pad))) / (({$low}.v(in_b) - v(in_b))/1k)
let count_b = length(ron_b)
let min_b = vecmin(ron_b)
let max_b = vecmax(ron_b)
let mid_b = ron_b[$imid]

* FIGURES
* A short sweep or a non-positive resistance means a failed solution: no figure then.
let ok = (count_b eq $points) and ($count_a eq $points) and (min_b gt 0) and ($min_a gt 0)
if ok
  let ron_max = max(max_b, $max_a)
  let ron_mid = max(mid_b, $mid_a)
  echo "ron_max_ohm = $&ron_max"
  echo "ron_a_max_ohm = $max_a"
  echo "ron_b_max_ohm = $&max_b"
  echo "ron_mid_ohm = $&ron_mid"
  let flat_a = $max_a - $min_a
  let flat_b = max_b - min_b
  let ron_flatness = max(flat_a, flat_b)
  echo "ron_flatness_ohm = $&ron_flatness"
else
  echo "ron sweep failed: $count_a and $&count_b points of $points, least $min_a and $&min_b ohm"
end
.endc

.end
