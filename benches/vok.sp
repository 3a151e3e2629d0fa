Joitap vok: VDDIO-valid detector on its gate load, VDDIO ramps of 1 us, 20 us and 10 ms

* SUPPLY SEQUENCE
* Each ramp runs from 0 to {vddio} or back in the time named.
*   0         up in 1 us, held to 40 us, down in 1 us, at 0 to 60 us
*   60 us     up in 20 us, held to 200 us, down in 20 us, at 0 to 240 us
*   240 us    up in 10 ms, held 300 us, down in 10 ms, at 0 for 20 us
.param tslow = 240u
.param thold = {tslow + 10m}
.param tdown = {thold + 300u}
.param tend = {tdown + 10m + 20u}

vvddio vddio 0 pwl(0 0 1u {vddio} 40u {vddio} 41u 0 60u 0 80u {vddio}
+ 200u {vddio} 220u 0 {tslow} 0 {thold} {vddio} {tdown} {vddio} {tdown+10m} 0)

* VCORE plays no part in the detector; it is here with a load so that the
* deck names {vdd}.
vvcore vcore 0 {vdd}
rvcore vcore 0 1meg

* DETECTOR
* joitap_vok comes with the well ties' netlist. A 0 V source between the
* rails makes the detector's own supply current visible.
.include $ROOT/cells/well.spice
vmeas vddio vddio_det 0
xdet vok vddio_det 0 bias joitap_vok

* LOAD ON VOK
* Ten 0.42/0.5 inverters powered from VDDIO (the decoder's gates on vok, the
* three well ties' P1 gate drivers and the keeper), and about 10 fF of wire.
xl1n ld1 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1p ld1 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2n ld2 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2p ld2 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3n ld3 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p ld3 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4n ld4 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4p ld4 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5n ld5 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5p ld5 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl6n ld6 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl6p ld6 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7n ld7 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7p ld7 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl8n ld8 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl8p ld8 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl9n ld9 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl9p ld9 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl10n ld10 vok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl10p ld10 vok vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire vok 0 10f

* LOAD ON THE REFERENCE
* The gates that the well block hangs on the reference's bias: three sinks
* of each input's hand-over and the band followers' sink.
xb1 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb7 0 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The 0.1 us step resolves vok's edge at the slow trips (0.2 us read 37 ns, 0.1 and
* 0.02 us read 8.6 and 8.7 ns at tt).
.tran 1n {tend} 0 0.1u

.control
set num_threads=1
save v(vddio) v(vok) i(vmeas)
run

let vio = v(vddio)
let vio_max = vecmax(vio)
let tslow = 240e-6
let thold = tslow + 10e-3
let tdown = thold + 300e-6

* vok counts as high above half of VDDIO and above 0.1 V, so that the
* unpowered start, where both are near 0, counts as low.
let hi = (v(vok) gt vio / 2) and (v(vok) gt 0.1)
let above = v(vok) - vio / 2

* TRIPS ON THE 10 MS RAMPS
let rise_v = -1
meas tran rise_v find v(vddio) when above=0 rise=1 from=$&tslow to=$&thold
if rise_v < 0
  echo "error: vok never rose on the 10 ms ramp"
end
let fall_v = -1
meas tran fall_v find v(vddio) when above=0 fall=1 from=$&tdown
if fall_v < 0
  echo "error: vok never fell on the 10 ms ramp"
end

* WRONG STATES
* High while VDDIO is below 1.5 V, anywhere; low while VDDIO is held at its
* value, from 5 us after each ramp's end (the reference starts within that
* time on the 1 us ramp) to the start of the fall.
let t = time
let held = ((t gt 6e-6) and (t lt 40e-6)) or ((t gt 85e-6) and (t lt 200e-6))
let held = held or ((t gt thold) and (t lt tdown))
let wrong = (hi and (vio lt 1.5)) or ((1 - hi) and held)
let wrong_s = -1
meas tran wrong_s integ wrong
if wrong_s < 0
  echo "error: the wrong-state measure failed"
  quit 1
end
let vok_glitch_ns = wrong_s * 1e9

* EDGES
* Three rises and three falls are expected.
let n = length(hi)
let steps = hi[1,n-1] - hi[0,n-2]
let vok_edges = floor(mean(abs(steps)) * (n - 1) + 0.5) - 6

* STATIC CURRENT
* The last 100 us of the hold at the corner value.
let static_a = -1
let idle_from = tdown - 100e-6
meas tran static_a avg i(vmeas) from=$&idle_from to=$&tdown
if static_a < 0
  echo "error: the static current measure failed"
  quit 1
end
let vok_static_na = static_a * 1e9

* OUTPUT EDGES
* 10 % to 90 % of VDDIO at the trips of the 10 ms ramps, slower of the two.
let edge_r = -1
let edge_f = -1
if (rise_v > 0) and (fall_v > 0)
  let lo_r = 0.1 * rise_v
  let hi_r = 0.9 * rise_v
  let lo_f = 0.1 * fall_v
  let hi_f = 0.9 * fall_v
  meas tran edge_r trig v(vok) val=$&lo_r rise=1 from=$&tslow targ v(vok) val=$&hi_r rise=1 from=$&tslow
  meas tran edge_f trig v(vok) val=$&hi_f fall=1 from=$&tdown targ v(vok) val=$&lo_f fall=1 from=$&tdown
end

* FAST RAMPS
* VDDIO at which vok falls on the 1 us and 20 us falls, and the time from
* the start of the 1 us rise to vok high.
let fall1_v = -1
meas tran fall1_v find v(vddio) when above=0 fall=1 from=40e-6 to=60e-6
let fall20_v = -1
meas tran fall20_v find v(vddio) when above=0 fall=1 from=200e-6 to=240e-6
let rise1_s = -1
meas tran rise1_s when above=0 rise=1 from=0.1e-6 to=40e-6

echo "vok_glitch_ns = $&vok_glitch_ns"
echo "vok_edges = $&vok_edges"
echo "vok_static_na = $&vok_static_na"
if rise_v > 0
  let vok_rise_mv = rise_v * 1e3
  echo "vok_rise_mv = $&vok_rise_mv"
end
if fall_v > 0
  let vok_fall_mv = fall_v * 1e3
  echo "vok_fall_mv = $&vok_fall_mv"
end
if (rise_v > 0) and (fall_v > 0)
  let vok_hyst_mv = (rise_v - fall_v) * 1e3
  echo "vok_hyst_mv = $&vok_hyst_mv"
end
if (edge_r > 0) and (edge_f > 0)
  let vok_edge_ns = edge_r * 1e9
  if edge_f > edge_r
    let vok_edge_ns = edge_f * 1e9
  end
  echo "vok_edge_ns = $&vok_edge_ns"
end
if fall1_v > 0
  let vok_fall_1us_mv = fall1_v * 1e3
  echo "vok_fall_1us_mv = $&vok_fall_1us_mv"
end
if fall20_v > 0
  let vok_fall_20us_mv = fall20_v * 1e3
  echo "vok_fall_20us_mv = $&vok_fall_20us_mv"
end
if rise1_s > 0
  let vok_rise_1us_ns = rise1_s * 1e9
  echo "vok_rise_1us_ns = $&vok_rise_1us_ns"
end
.endc

.end
