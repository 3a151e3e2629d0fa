Joitap DC transfer error, source to pad, both throws

.param code0=0 code1=0
.include $ROOT/benches/static.inc

* SWEEP
* Each sweep is a slow ramp of one source in a transient, 1 ms a 25 mV step,
* from 0.2 V to VDDIO - 0.2 V: ngspice, in the HSPICE compatibility mode that
* sign-off runs, falls back to gmin stepping at nearly every point of a .dc
* sweep of this circuit, while each time step of a ramp starts from the last
* solution. At 25 V/s the pad's 10 pF lags the source by under 1 uV.
.param vtop={vddio-0.2} steps={floor((vddio-0.4)/0.025+0.5)}
.param tramp={steps*1m}

* SOURCES AND PAD LOAD
vsrc_a src_a 0 dc 0.2 pwl(0 0.2 {tramp} {vtop})
rsrc_a src_a in_a 1k
vsrc_b src_b 0 dc {vtop} pwl(0 {vtop} {tramp} {vtop})
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

.control
set num_threads=1
save v(vddio) v(vcore) v(pad) v(src_a) v(src_b)
op
let vtop = v(vddio) - 0.2
let vcode = v(vcore)
let points = floor((vtop - 0.2)/0.025 + 0.5) + 1
let tramp = (points - 1) * 1m
set vtop = "$&vtop"
set vcode = "$&vcode"
set points = "$&points"
set tramp = "$&tramp"
set error_a = -1
set error_b = -1
set short = 0

* THROW A
* The signal is swept over the range with the open throw's input at each end.
alter vk0 dc = $vcode
alter vk1 dc = 0
foreach far $vtop 0.2
  alter @vsrc_b[pwl] = [ 0 $far $tramp $far ]
  tran 1m $tramp 0 1m
  linearize v(pad) v(src_a)
  let error_mv = vecmax(abs(v(pad) - v(src_a)))*1000
  if length(v(pad)) ne $points
    set short = 1
  end
  if error_mv gt $error_a
    set error_a = "$&error_mv"
  end
  echo "open input at $far V: throw A $&error_mv mV"
end

* THROW B
alter vk0 dc = 0
alter vk1 dc = $vcode
alter @vsrc_b[pwl] = [ 0 0.2 $tramp $vtop ]
foreach far $vtop 0.2
  alter @vsrc_a[pwl] = [ 0 $far $tramp $far ]
  tran 1m $tramp 0 1m
  linearize v(pad) v(src_b)
  let error_mv = vecmax(abs(v(pad) - v(src_b)))*1000
  if length(v(pad)) ne $points
    set short = 1
  end
  if error_mv gt $error_b
    set error_b = "$&error_mv"
  end
  echo "open input at $far V: throw B $&error_mv mV"
end

* FIGURES
set error_max = $error_a
if $error_b gt $error_a
  set error_max = $error_b
end
if ($short eq 0) and ($error_a ge 0) and ($error_b ge 0)
  echo "dc_error_max_mv = $error_max"
  echo "dc_error_a_mv = $error_a"
  echo "dc_error_b_mv = $error_b"
else
  echo "dc error failed: short sweep $short, A $error_a mV, B $error_b mV"
end
.endc

.end
