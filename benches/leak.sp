Joitap off-state pad leakage in continuity

* Code 11, continuity: every switch open
.param code0=1 code1=1
.include $ROOT/benches/static.inc

* SOURCES AND PAD FORCE
* The tester forces the pad, so the 10 Mohm bench load is left out here.
vsrc_a src_a 0 1
rsrc_a src_a in_a 1k
vsrc_b src_b 0 1
rsrc_b src_b in_b 1k
* PAD FORCE
* Each sweep is a slow ramp of the force in a transient, 100 ms a 50 mV step,
* from 0 V to VDDIO: ngspice, in the HSPICE compatibility mode that sign-off
* runs, falls back to gmin stepping at nearly every point of a .dc sweep of
* this circuit, while each time step of a ramp starts from the last solution.
* At 0.5 V/s each 10 pF on the pad draws 5 pA, under 0.1 % of the 10 nA limit.
.param steps={floor(vddio/0.05+0.5)}
.param tramp={steps*100m}
vforce pad 0 dc 0 pwl(0 0 {tramp} {vddio})

.control
set num_threads=1
save v(vddio) v(vcore) i(vforce)
op
let vio = v(vddio)
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let points = floor(vio/0.05 + 0.5) + 1
let tramp = (points - 1) * 100m
set vio = "$&vio"
set tramp = "$&tramp"
set vtop = "$&vtop"
set vhalf = "$&vhalf"
set points = "$&points"
set leak = -1
set short = 0

* PAD SWEEPS
* Both inputs at the low end, mid-scale and the high end in turn
foreach level 0.2 $vhalf $vtop
  alter vsrc_a dc = $level
  alter vsrc_b dc = $level
  tran 100m $tramp 0 100m
  linearize i(vforce)
  let leak_na = vecmax(abs(i(vforce)))*1e9
  if length(i(vforce)) ne $points
    set short = 1
  end
  if leak_na gt $leak
    set leak = "$&leak_na"
  end
  echo "inputs at $level V: $&leak_na nA"
end

* FIGURES
if ($short eq 0) and ($leak ge 0)
  echo "pad_leak_na = $leak"
else
  echo "leakage failed: short sweep $short, $leak nA"
end
.endc

.end
