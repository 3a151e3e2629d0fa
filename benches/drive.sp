Joitap drive: two level shifters and the break-before-make decoder on the switch gate loads

* SUPPLIES
vsupcore vcore 0 {vdd}
vsupio vddio 0 {vddio}

* CONTROLLER CODE
* Registered flop outputs with 1 ns edges through the flop's output resistance.
* Bits change together or 4 ns apart in either order, so every two-bit change
* also passes through each neighbouring code.
vc0 c0_flop 0 pwl(
+ 0 0 300n 0 301n {vdd} 600n {vdd} 601n 0 900n 0 901n {vdd} 1200n {vdd} 1201n 0
+ 2100n 0 2101n {vdd} 2400n {vdd} 2401n 0 2700n 0 2701n {vdd} 3300n {vdd} 3301n 0
+ 3600n 0 3601n {vdd} 4200n {vdd} 4201n 0 4504n 0 4505n {vdd} 4804n {vdd} 4805n 0
+ 5100n 0 5101n {vdd} 5400n {vdd} 5401n 0 5700n 0 5701n {vdd} 6000n {vdd} 6001n 0
+ 6304n 0 6305n {vdd} 6604n {vdd} 6605n 0 6900n 0 6901n {vdd} 7200n {vdd} 7201n 0)
vc1 c1_flop 0 pwl(
+ 0 0 600n 0 601n {vdd} 900n {vdd} 901n 0 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0
+ 2100n 0 2101n {vdd} 2400n {vdd} 2401n 0 3000n 0 3001n {vdd} 3900n {vdd} 3901n 0
+ 4204n 0 4205n {vdd} 4500n {vdd} 4501n 0 4800n 0 4801n {vdd} 5104n {vdd} 5105n 0
+ 5704n 0 5705n {vdd} 6004n {vdd} 6005n 0 6300n 0 6301n {vdd} 6600n {vdd} 6601n 0
+ 7500n 0 7501n {vdd})
rc0 c0_flop c0_core 1k
rc1 c1_flop c1_core 1k

* CONTROL PATH
xls0 c0_core vlow c0 vcore vddio 0 joitap_ls
xls1 c1_core vlow c1 vcore vddio 0 joitap_ls
* VDDIO is valid throughout, so vok and the three wells sit at VDDIO.
xbbm c0 c1 vcore vlow vddio com gn_a gp_a gp2_a sh_a gn_b gp_b gp2_b sh_b sh_p vddio vddio vddio vddio 0 joitap_bbm

* SWITCH GATE LOADS
* Estimated gate and wire capacitance of the signal path's switches. Each
* pfet gate line drives one 60 um pfet; COM sits at VSS through the pad shunt.
cgna gn_a 0 0.3p
cgpa gp_a 0 0.25p
cgp2a gp2_a 0 0.25p
csha sh_a 0 0.05p
cgnb gn_b 0 0.3p
cgpb gp_b 0 0.25p
cgp2b gp2_b 0 0.25p
cshb sh_b 0 0.05p
cshp sh_p 0 0.1p
rcom com 0 260

.control
tran 0.2n 7.8u

* SUPPLY CURRENTS
let idd = -i(vsupio) - i(vsupcore)
let idle_park = -1e30
let idle_throw = -1e30
meas tran idle_park avg idd from=7150n to=7190n
meas tran idle_throw avg idd from=7750n to=7790n
if idle_park < -1e29 or idle_throw < -1e29
  echo "error: idle current not measured"
  quit 1
end
let drive_idle_na = max(idle_park, idle_throw) * 1e9
set idle_figure = $&drive_idle_na

linearize v(vddio) v(gn_a) v(gp_a) v(gp2_a) v(sh_a) v(gn_b) v(gp_b) v(gp2_b) v(sh_b) v(sh_p) i(vsupio)
let vio = v(vddio)[0]
let dt = time[1] - time[0]
let n = length(time)

* VDDIO current peak, averaged over 1 ns as the pins' decoupling sees it
let charge = integ(-i(vsupio))
let w = floor(1e-9 / dt + 0.5)
let drive_peak_ma = vecmax(charge[w,n-1] - charge[0,n-1-w]) / 1e-9 * 1e3

* MADE MARGINS
* A switch is made once its gate is more than 0.4 V from its off rail; a
* throw once any of its three gates is. COM sits at VSS here.
let hi = vio - 0.4
let ma_n = v(gn_a) - 0.4
let ma_p = hi - v(gp_a)
let ma_p2 = hi - v(gp2_a)
let mta = (ma_n + ma_p + abs(ma_n - ma_p)) / 2
let mta = (mta + ma_p2 + abs(mta - ma_p2)) / 2
let mb_n = v(gn_b) - 0.4
let mb_p = hi - v(gp_b)
let mb_p2 = hi - v(gp2_b)
let mtb = (mb_n + mb_p + abs(mb_n - mb_p)) / 2
let mtb = (mtb + mb_p2 + abs(mtb - mb_p2)) / 2
let msa = v(sh_a) - 0.4
let msb = v(sh_b) - 0.4
let msp = v(sh_p) - 0.4
let ta = mta gt 0
let tb = mtb gt 0
let sa = msa gt 0
let sb = msb gt 0
let sp = msp gt 0

* OVERLAPS
let both_on = mean(ta * tb) * n
let overlap_a_sha_ns = mean(ta * sa) * n * dt * 1e9
let overlap_a_shp_ns = mean(ta * sp) * n * dt * 1e9
let overlap_b_shb_ns = mean(tb * sb) * n * dt * 1e9
let overlap_b_shp_ns = mean(tb * sp) * n * dt * 1e9

* GAPS AND MAKE DELAYS
* Walk the switch events in time order. A break stamps its time; a make
* takes its gap from the last break of each switch it must not overlap, and
* its delay from the last code edge.
compose edges values 300.5n 600.5n 900.5n 1200.5n 1500.5n 1800.5n 2100.5n 2400.5n
+ 2700.5n 3000.5n 3300.5n 3600.5n 3900.5n 4204.5n 4504.5n 4804.5n 5104.5n 5400.5n
+ 5704.5n 6004.5n 6304.5n 6604.5n 6900.5n 7200.5n 7500.5n 1
let ne = length(edges)
let change = abs(ta[1,n-1] - ta[0,n-2]) + abs(tb[1,n-1] - tb[0,n-2])
let change = change + abs(sa[1,n-1] - sa[0,n-2]) + abs(sb[1,n-1] - sb[0,n-2])
let change = change + abs(sp[1,n-1] - sp[0,n-2])
let break_ta = -1
let break_tb = -1
let break_sa = -1
let break_sb = -1
let break_sp = -1
let gap = 1
let make_delay = 0
let makes = 0
let overlaps = 0
let k = 0
let i = 1
while i < n
  if change[i-1] > 0
    if ta[i] < ta[i-1]
      let break_ta = time[i-1] + dt * mta[i-1] / (mta[i-1] - mta[i])
    end
    if tb[i] < tb[i-1]
      let break_tb = time[i-1] + dt * mtb[i-1] / (mtb[i-1] - mtb[i])
    end
    if sa[i] < sa[i-1]
      let break_sa = time[i-1] + dt * msa[i-1] / (msa[i-1] - msa[i])
    end
    if sb[i] < sb[i-1]
      let break_sb = time[i-1] + dt * msb[i-1] / (msb[i-1] - msb[i])
    end
    if sp[i] < sp[i-1]
      let break_sp = time[i-1] + dt * msp[i-1] / (msp[i-1] - msp[i])
    end
    let tm = -1
    if ta[i] > ta[i-1]
      let tm = time[i-1] + dt * mta[i-1] / (mta[i-1] - mta[i])
      let overlaps = overlaps + sa[i] + sp[i] + tb[i]
      let gap = min(gap, min(tm - break_sa, min(tm - break_sp, tm - break_tb)))
    end
    if tb[i] > tb[i-1]
      let tm = time[i-1] + dt * mtb[i-1] / (mtb[i-1] - mtb[i])
      let overlaps = overlaps + sb[i] + sp[i] + ta[i]
      let gap = min(gap, min(tm - break_sb, min(tm - break_sp, tm - break_ta)))
    end
    if sa[i] > sa[i-1]
      let tm = time[i-1] + dt * msa[i-1] / (msa[i-1] - msa[i])
      let overlaps = overlaps + ta[i]
      let gap = min(gap, tm - break_ta)
    end
    if sb[i] > sb[i-1]
      let tm = time[i-1] + dt * msb[i-1] / (msb[i-1] - msb[i])
      let overlaps = overlaps + tb[i]
      let gap = min(gap, tm - break_tb)
    end
    if sp[i] > sp[i-1]
      let tm = time[i-1] + dt * msp[i-1] / (msp[i-1] - msp[i])
      let overlaps = overlaps + ta[i] + tb[i]
      let gap = min(gap, min(tm - break_ta, tm - break_tb))
    end
    if tm > 0
      let makes = makes + 1
      while edges[k+1] <= tm
        let k = k + 1
      end
      let make_delay = max(make_delay, tm - edges[k])
    end
  end
  let i = i + 1
end

* STATE CHECK
* Settled state near the end of each code, against the state table.
compose want_ta values 0 1 0 1 0 0 0 0 0 1 0 0 0 1 0 1 0 1 0 0 0 0 0 1 0 0
compose want_sa values 1 0 1 0 1 1 1 0 1 0 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 1
compose want_tb values 0 0 1 0 0 1 0 0 0 0 0 1 0 0 1 0 1 0 0 0 0 0 0 0 0 1
compose want_sb values 1 1 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 1 0 1 1 1 0
compose want_sp values 1 0 0 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0
let state_fails = 0
let j = 0
while j < 26
  let at = 280e-9 + 300e-9 * j
  let s = floor(at / dt + 0.5)
  let state_fails = state_fails + abs(ta[s] - want_ta[j]) + abs(sa[s] - want_sa[j])
  let state_fails = state_fails + abs(tb[s] - want_tb[j]) + abs(sb[s] - want_sb[j])
  let state_fails = state_fails + abs(sp[s] - want_sp[j])
  let j = j + 1
end

* FIGURES
* A missing measure voids the run rather than print a stale figure.
if makes < 20
  echo "error: only $&makes makes seen; the decoder did not switch"
  quit 1
end
if gap > 0.5
  echo "error: no gap measured"
  quit 1
end
let bbm_gap_ns = gap * 1e9
let make_delay_ns = make_delay * 1e9
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "make_delay_ns = $&make_delay_ns"
echo "both_on = $&both_on"
echo "overlap_events = $&overlaps"
echo "overlap_a_sha_ns = $&overlap_a_sha_ns"
echo "overlap_a_shp_ns = $&overlap_a_shp_ns"
echo "overlap_b_shb_ns = $&overlap_b_shb_ns"
echo "overlap_b_shp_ns = $&overlap_b_shp_ns"
echo "state_fails = $&state_fails"
echo "drive_idle_na = $idle_figure"
echo "drive_peak_ma = $&drive_peak_ma"
.endc

.end
