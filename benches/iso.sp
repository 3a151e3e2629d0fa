Joitap isolation, off throw to pad at 10 MHz, both throws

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
save v(vddio) v(vcore) v(pad) v(src_a) v(src_b)
op
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let vcode = v(vcore)
set vtop = "$&vtop"
set vhalf = "$&vhalf"
set vcode = "$&vcode"
set iso_a = 1000
set iso_b = 1000

* THROW B CLOSED, A DRIVEN
* The open throw's input is taken to both ends of the range and mid-scale.
alter vk0 dc = 0
alter vk1 dc = $vcode
alter vsrc_b dc = $vhalf
alter vsrc_b acmag = 0
alter vsrc_a acmag = 1
foreach level 0.2 $vhalf $vtop
  alter vsrc_a dc = $level
  ac lin 1 10meg 10meg
  let iso = db(v(src_a)) - db(v(pad))
  if iso lt $iso_a
    set iso_a = "$&iso"
  end
  echo "level $level V: throw A open, $&iso dB"
end

* THROW A CLOSED, B DRIVEN
alter vk0 dc = $vcode
alter vk1 dc = 0
alter vsrc_a dc = $vhalf
alter vsrc_a acmag = 0
alter vsrc_b acmag = 1
foreach level 0.2 $vhalf $vtop
  alter vsrc_b dc = $level
  ac lin 1 10meg 10meg
  let iso = db(v(src_b)) - db(v(pad))
  if iso lt $iso_b
    set iso_b = "$&iso"
  end
  echo "level $level V: throw B open, $&iso dB"
end

* FIGURES
* An unset figure stays at 1000 dB and is not printed.
set iso_min = $iso_a
if $iso_b lt $iso_a
  set iso_min = $iso_b
end
if ($iso_a lt 1000) and ($iso_b lt 1000) and ($iso_min gt 0)
  echo "iso_min_db = $iso_min"
  echo "iso_a_db = $iso_a"
  echo "iso_b_db = $iso_b"
else
  echo "isolation failed: A $iso_a dB, B $iso_b dB"
end
.endc

.end
