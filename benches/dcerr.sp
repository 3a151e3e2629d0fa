Joitap DC transfer error, source to pad, both throws

.param code0=0 code1=0
.include $ROOT/benches/static.inc

* SOURCES AND PAD LOAD
vsrc_a src_a 0 1
rsrc_a src_a in_a 1k
vsrc_b src_b 0 1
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
set vtop = "$&vtop"
set vcode = "$&vcode"
set points = "$&points"
set error_a = -1
set error_b = -1
set short = 0

* THROW A
* The signal is swept over the range with the open throw's input at each end.
alter vk0 dc = $vcode
alter vk1 dc = 0
foreach far $vtop 0.2
  alter vsrc_b dc = $far
  dc vsrc_a 0.2 $vtop 0.025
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
foreach far $vtop 0.2
  alter vsrc_a dc = $far
  dc vsrc_b 0.2 $vtop 0.025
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
