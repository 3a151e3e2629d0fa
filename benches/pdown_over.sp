Joitap input current, VDDIO feed, switch states and gate stress with an input above a valid VDDIO and its throw open

.include $ROOT/benches/pdown.inc

* STEP COMBS
* Idle sources whose PWL corners the deck places across the hand-over on
* each sweep. ngspice lands a step on every corner and restarts at a tenth
* of the spacing.
vcomb_up comb_up 0 dc 0 pwl(0 0 1 0)
vcomb_down comb_down 0 dc 0 pwl(0 0 1 0)

.control
.include $ROOT/benches/pdown_start.inc

* CASES
* VDDIO held at 3.0 and 4.5 V, VCORE up, code 00, PAD and the other input
* at 0 V. The input under test reaches VDDIO - 0.4 V by 30 us, is swept up
* at 2 V/ms to 5.5 V, held there for 200 us, swept back down and held for
* 50 us. The sweep stops at 5.5 V, the top of the pin's range, which at
* VDDIO 4.5 V is VDDIO + 1 V rather than VDDIO + 1.2 V. Bands are set by
* the source's level, and the pin sits 1 kohm times its current below it.
alter rvio_sw r = 1
alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
set step = 10u
set tmax = 5u

* SOLVER
* The hand-over switches within a few ns as the input crosses it, near
* VDDIO + 0.1 V on the way up and near VDDIO on the way down, and the peak
* read from the input depends on the steps there. At tt with VDDIO at
* 4.5 V, steps of 0.2 us read 26.5 uA, 20 ns steps 5.1 uA and the step
* combs 3.2 uA. The combs hold the steps across each crossing under
* 0.14 us, 56 ns on average. At ff_cold_5v5 with VDDIO at 4.5 V, scratch
* runs with the corners shifted read 7.2 to 7.9 uA with corners every 0.2
* or 0.25 us, and 3.1 to 5.9 uA with corners every 0.35 us. The settled
* stretches take steps of up to 5 us.
option method=gear
set worst_band = 0
set worst_over = 0
set worst_feed = 0
foreach vio 3.0 4.5
  alter @vvddio[pwl] = [ 0 0 10u $vio ]
  let low = $vio - 0.4
  let t_up = 50u + (5.5 - low) / 2e3
  let t_down = t_up + 200u
  let t_low = t_down + (5.5 - low) / 2e3
  let t_end = t_low + 50u
  set low = "$&low"
  set t_up = "$&t_up"
  set t_down = "$&t_down"
  set t_low = "$&t_low"
  set stop = "$&t_end"
  alter @vlevel[pwl] = [ 0 0 20u 0 30u $low 50u $low $t_up 5.5 $t_down 5.5 $t_low $low ]

  * Step combs
  * Corners every 0.25 us from VDDIO - 0.03 V to VDDIO + 0.2 V on the way up
  * and from VDDIO + 0.15 V down to VDDIO - 0.08 V on the way down, about
  * 460 on each. A list of the control language holds at most 998 words and
  * drops the rest, so a comb that nears 499 corners fails the deck. Each
  * case prints the largest hand-over current outside the combs, which is
  * leakage.
  let comb_up_start = 50u + ($vio - 0.03 - $low) / 2e3
  let comb_up_end = 50u + ($vio + 0.2 - $low) / 2e3
  let comb_down_start = $t_down + (5.5 - $vio - 0.15) / 2e3
  let comb_down_end = $t_down + (5.5 - $vio + 0.08) / 2e3
  set corners = ( )
  let t = comb_up_start
  while t le comb_up_end
    set corners = ( $corners $&t 0 )
    let t = t + 0.25u
  end
  alter @vcomb_up[pwl] = [ $corners ]
  set up_words = $#corners
  set corners = ( )
  let t = comb_down_start
  while t le comb_down_end
    set corners = ( $corners $&t 0 )
    let t = t + 0.25u
  end
  alter @vcomb_down[pwl] = [ $corners ]
  set down_words = $#corners
  if ($up_words gt 990) or ($down_words gt 990)
    echo "error: VDDIO $vio V, a step comb outgrew its list ($up_words and $down_words words)"
    let count = $failures + 1
    set failures = "$&count"
  end
  set comb_up_start = "$&comb_up_start"
  set comb_up_end = "$&comb_up_end"
  set comb_down_start = "$&comb_down_start"
  set comb_down_end = "$&comb_down_end"
  foreach pins 010 001
    set tested = a
    if $pins eq 1
      set tested = b
    end
    set level_text = swept
.include $ROOT/benches/pdown_pins.inc
    set case_text = "$case_text, VDDIO $vio V"
.include $ROOT/benches/pdown_tran.inc
    if $ran eq 1
.include $ROOT/benches/pdown_read.inc

      * Input currents
      * The hand-over band is VDDIO - 0.4 V to VDDIO + 1 V on both sweeps.
      * Over-voltage, at least 1 V above VDDIO, is read over the sweeps and
      * at the end of the hold at 5.5 V, and so is the current fed into
      * VDDIO. In the band P1 and P3 overlap for a few ns at each hand-over
      * and pass the pin's excess into VDDIO; that feed is printed only.
      let level = v(level)
      let in_ua = abs(i(vam_$tested)) * 1e6
      let swept = (time ge 50u) and ((time le $t_up) or (time ge $t_down))
      let band = swept and (level ge $vio - 0.4 - 1e-6) and (level le $vio + 1)
      let above = swept and (level ge $vio + 1)
      let held = (time ge $t_down - 1n) and (time le $t_down + 1n)
      let band_now = vecmax(in_ua * band)
      let band_at = vecmax(level * band * (in_ua ge band_now))
      let combed = (time ge $comb_up_start) and (time le $comb_up_end)
      let combed = combed or ((time ge $comb_down_start) and (time le $comb_down_end))
      let outside_now = vecmax(in_ua * band * (1 - combed))
      let over_now = max(vecmax(in_ua * above), vecmax(in_ua * held))
      let held_now = vecmax(in_ua * held)
      let feed = (i(vvddio) + v(vddio) / 1e6) * 1e6
      let feed_now = max(max(vecmax(feed * above), vecmax(feed * held)), 0)
      let feed_band = max(vecmax(feed * band), 0)
      echo "  $case_text: hand-over band up to $&band_now uA at $&band_at V, $&outside_now uA outside the step combs, and $&feed_band uA into VDDIO, 1 V or more above VDDIO up to $&over_now uA and $&feed_now uA into VDDIO, $&held_now uA held at 5.5 V"
      let worst = max($worst_band, band_now)
      set worst_band = "$&worst"
      let worst = max($worst_over, over_now)
      set worst_over = "$&worst"
      let worst = max($worst_feed, feed_now)
      set worst_feed = "$&worst"
    end
  end
end

* FIGURES
set complete = 0
if ($failures eq 0) and ($transients eq 4)
  set complete = 1
  echo "band_ua = $worst_band"
  echo "input_ua = $worst_over"
  echo "vddio_ua = $worst_feed"
else
  echo "error: $transients of 4 transients ran, no current printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
