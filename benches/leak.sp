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
vforce pad 0 0

.control
set num_threads=1
save v(vddio) v(vcore) i(vforce)
op
let vio = v(vddio)
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let points = floor(vio/0.05 + 0.5) + 1
set vio = "$&vio"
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
  dc vforce 0 $vio 0.05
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
