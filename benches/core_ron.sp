Joitap core alone, on-path resistance from internal node to pad, static gates

* SUPPLIES
* The core has no VCORE pin; the supply is kept so that the deck names both.
vvcore vcore 0 {vdd}
rvcore vcore 0 1meg
vvddio vddio 0 {vddio}

* GATE LEVELS
* Static levels through 1 kohm each, set per throw in .control.
vgn_a gn_a_src 0 0
rgn_a gn_a_src gn_a 1k
vgp_a gp_a_src 0 0
rgp_a gp_a_src gp_a 1k
vgp2_a gp2_a_src 0 0
rgp2_a gp2_a_src gp2_a 1k
vsh_a sh_a_src 0 0
rsh_a sh_a_src sh_a 1k
vgn_b gn_b_src 0 0
rgn_b gn_b_src gn_b 1k
vgp_b gp_b_src 0 0
rgp_b gp_b_src gp_b 1k
vgp2_b gp2_b_src 0 0
rgp2_b gp2_b_src gp2_b 1k
vsh_b sh_b_src 0 0
rsh_b sh_b_src sh_b 1k
vsh_p sh_p_src 0 0
rsh_p sh_p_src sh_p 1k

* DEVICE UNDER TEST
* Each well at VDDIO, as its P1 holds it while VDDIO is valid.
xcore in_a in_b pad com mid_a mid_b gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p vddio vddio vddio 0 joitap_core

* SOURCES AND PAD LOAD
vsrc_a src_a 0 1
rsrc_a src_a in_a 1k
vsrc_b src_b 0 1
rsrc_b src_b in_b 1k
cpad pad 0 10p
rpad pad 0 10meg

* TEST CURRENT
* Drawn from the pad at -10 uA, then +10 uA. The chord between the two points is
* the resistance, and the load, leakage and off throw drop out of it.
itest pad 0 0

.control
set num_threads=1
save v(in_a) v(in_b) v(pad) v(vddio)
op
let vio = v(vddio)
let vtop = v(vddio) - 0.2
let vhalf = v(vddio)/2
let points = floor((vtop - 0.2)/0.01 + 0.5) + 1
let imid = floor((vhalf - 0.2)/0.01 + 0.5)
set vio = "$&vio"
set vtop = "$&vtop"
set vhalf = "$&vhalf"
set points = "$&points"
set imid = "$&imid"

* THROW A CLOSED, B OPEN
alter vgn_a dc = $vio
alter vgp_a dc = 0
alter vgp2_a dc = 0
alter vsh_a dc = 0
alter vgn_b dc = 0
alter vgp_b dc = $vio
alter vgp2_b dc = $vio
alter vsh_b dc = $vio
alter vsrc_b dc = $vhalf
alter itest dc = -10u
dc vsrc_a 0.2 $vtop 0.01
set low = $curplot
alter itest dc = 10u
dc vsrc_a 0.2 $vtop 0.01
let ron_a = ((v(in_a) - v(pad)) - ({$low}.v(in_a) - {$low}.v(pad))) / (({$low}.v(in_a) - v(in_a))/1k)
let count_a = length(ron_a)
let min_a = vecmin(ron_a)
let max_a = vecmax(ron_a)
let mid_a = ron_a[$imid]
set count_a = "$&count_a"
set min_a = "$&min_a"
set max_a = "$&max_a"
set mid_a = "$&mid_a"

* THROW B CLOSED, A OPEN
alter vgn_a dc = 0
alter vgp_a dc = $vio
alter vgp2_a dc = $vio
alter vsh_a dc = $vio
alter vgn_b dc = $vio
alter vgp_b dc = 0
alter vgp2_b dc = 0
alter vsh_b dc = 0
alter vsrc_a dc = $vhalf
alter itest dc = -10u
dc vsrc_b 0.2 $vtop 0.01
set low = $curplot
alter itest dc = 10u
dc vsrc_b 0.2 $vtop 0.01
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
else
  echo "core ron sweep failed: $count_a and $&count_b points of $points, least $min_a and $&min_b ohm"
end
.endc

.end
