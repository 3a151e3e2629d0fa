Joitap -3 dB bandwidth, source to pad, both throws

.param code0=0 code1=0
.include $ROOT/benches/static.inc

* SOURCES AND PAD LOAD
vsrc_a src_a 0 dc 1 ac 0
rsrc_a src_a in_a 1k
vsrc_b src_b 0 dc 1 ac 0
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

.control
set num_threads=1
save v(vddio) v(vcore) v(pad)
op
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let vcode = v(vcore)
set vtop = "$&vtop"
set vhalf = "$&vhalf"
set vcode = "$&vcode"
set bw_a = 1e6
set bw_b = 1e6

* THROW A
* The gain at 10 kHz is the reference; the open throw's input sits at mid-scale.
alter vk0 dc = $vcode
alter vk1 dc = 0
alter vsrc_b dc = $vhalf
alter vsrc_a acmag = 1
alter vsrc_b acmag = 0
foreach level 0.2 $vhalf $vtop
  alter vsrc_a dc = $level
  ac dec 100 10k 1g
  let target = vdb(pad)[0] - 3
  let f3_hz = -1
  meas ac f3_hz when vdb(pad) = $&target fall = 1
  let f3_mhz = f3_hz/1e6
  if f3_mhz lt $bw_a
    set bw_a = "$&f3_mhz"
  end
  echo "level $level V: throw A $&f3_mhz MHz"
end

* THROW B
alter vk0 dc = 0
alter vk1 dc = $vcode
alter vsrc_a dc = $vhalf
alter vsrc_a acmag = 0
alter vsrc_b acmag = 1
foreach level 0.2 $vhalf $vtop
  alter vsrc_b dc = $level
  ac dec 100 10k 1g
  let target = vdb(pad)[0] - 3
  let f3_hz = -1
  meas ac f3_hz when vdb(pad) = $&target fall = 1
  let f3_mhz = f3_hz/1e6
  if f3_mhz lt $bw_b
    set bw_b = "$&f3_mhz"
  end
  echo "level $level V: throw B $&f3_mhz MHz"
end

* FIGURES
* A failed measure leaves f3_hz at -1, so the least bandwidth is negative and no
* figure is printed; a figure still at its start value was never measured.
set bw_min = $bw_a
if $bw_b lt $bw_a
  set bw_min = $bw_b
end
if ($bw_a lt 1e6) and ($bw_b lt 1e6) and ($bw_min gt 0)
  echo "bw_min_mhz = $bw_min"
  echo "bw_a_mhz = $bw_a"
  echo "bw_b_mhz = $bw_b"
else
  echo "bandwidth failed: A $bw_a MHz, B $bw_b MHz"
end
.endc

.end
