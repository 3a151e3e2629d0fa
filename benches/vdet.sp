Joitap vdet: VCORE-absent detector on its top-level load, VDDIO ramps, VCORE ramps and dropouts

* SUPPLY SEQUENCE
* VDDIO ramp times are per 5.5 V and scale with {vddio}.
*   0        VDDIO up in 1 us, VCORE at 0
*   5 us     VCORE up in 20 us, held
*   35 us    dropout: VCORE down in 3 us, 5 us at 0, back in 5 us
*   60 us    dropout to 0.9 V at the same slope, held to 66 us, back in 2 us
*   80 us    VCORE down in 3 us, then VDDIO down
*   100 us   VDDIO up in 20 us, VCORE at 0; VCORE up from 130 us
*   170 us   VCORE down, VDDIO down; VCORE up alone from 200 us
*   220 us   VDDIO up in 20 us with VCORE present (core first), then down
*   300 us   VDDIO up in 10 ms, VCORE at 0; VCORE up in 1 ms; idle
.param t1 = {1u*vddio/5.5}
.param t20 = {20u*vddio/5.5}
.param t10m = {10m*vddio/5.5}
.param tslow = {300u + t10m + 100u}
.param tend = {tslow + 1.2m}

vvddio vddio 0 pwl(0 0 {t1} {vddio} 85u {vddio} 90u 0 100u 0 {100u+t20} {vddio}
+ 175u {vddio} 180u 0 220u 0 {220u+t20} {vddio} 260u {vddio} 265u 0
+ 300u 0 {300u+t10m} {vddio})
vvcore vcore 0 pwl(0 0 5u 0 25u {vdd} 35u {vdd} 38u 0 43u 0 48u {vdd}
+ 60u {vdd} {60u+3u*(vdd-0.9)/vdd} 0.9 66u 0.9 68u {vdd} 80u {vdd} 83u 0
+ 130u 0 150u {vdd} 170u {vdd} 173u 0 200u 0 210u {vdd} 270u {vdd} 275u 0
+ {tslow} 0 {tslow+1m} {vdd})

* DETECTOR
* The detector and the decoder gates on vlow come with the decoder's netlist.
.include $ROOT/cells/bbm.spice
* A 0 V source between the rails makes the detector's own supply current visible.
vmeas vddio vddio_det 0
xdet vcore vlow bias vddio_det 0 joitap_vdet

* LOAD ON VLOW
* Both shifters' clear gates, the decoder's two gates on vlow (the vok inverter
* and the park request's nor), and about 10 fF of wire to them.
vin in 0 0
xls0 in vlow c0 vcore vddio 0 joitap_ls
xls1 in vlow c1 vcore vddio 0 joitap_ls
xok vlow vok vddio 0 joitap_bbm_inv wn=0.42 wp=1
xwp vddio vlow want_pn vddio 0 joitap_bbm_nor2
cwire vlow 0 10f

.tran 1n {tend} 0 2u

.control
set num_threads=1
save v(vddio) v(vcore) v(vlow) i(vmeas)
run

let vio = v(vddio)
let vio_max = vecmax(vio)
let half = vio_max / 2
let tslow = 300e-6 + 10e-3 * vio_max / 5.5 + 100e-6

* FLAG HOLD
* The flag counts as released once vlow is below half of VDDIO.
let released = (v(vlow) lt vio / 2) and (v(vcore) lt 1.0) and (vio gt 1.0)
let release_s = -1
meas tran release_s integ released
if release_s < 0
  echo "error: the hold measure failed"
  quit 1
end
let flag_release_ns = release_s * 1e9

* RELEASE ON THE SLOW VCORE RAMP
let release_v = -1
meas tran release_v find v(vcore) when v(vlow)=$&half fall=1 from=$&tslow
if release_v < 0
  echo "error: the flag never released on the slow VCORE ramp"
  quit 1
end
let release_mv = release_v * 1e3

* RELEASE ON THE FIRST VCORE RAMP
* 20 us from 0 to VCORE, as in the startup bench.
let release_fast_v = -1
meas tran release_fast_v find v(vcore) when v(vlow)=$&half fall=1 from=5u to=35u
if release_fast_v < 0
  echo "error: the flag never released on the 20 us VCORE ramp"
  quit 1
end
let release_fast_mv = release_fast_v * 1e3

* IDLE CURRENT
* VCORE has been at its level for 100 us when the window opens.
let idle_from = tslow + 1.1e-3
let idle_to = tslow + 1.2e-3
let idle_a = -1
meas tran idle_a avg i(vmeas) from=$&idle_from to=$&idle_to
if idle_a < 0
  echo "error: the idle measure failed"
  quit 1
end
let idle_na = idle_a * 1e9

echo "flag_release_ns = $&flag_release_ns"
echo "release_mv = $&release_mv"
echo "release_fast_mv = $&release_fast_mv"
echo "idle_na = $&idle_na"
.endc

.end
