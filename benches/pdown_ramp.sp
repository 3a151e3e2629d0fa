Joitap switch states, gate stress and open-throw input current over VDDIO ramps, a fall from a closed throw and a brown-out

.include $ROOT/benches/pdown.inc

.control
.include $ROOT/benches/pdown_start.inc

* SOLVER
* Trapezoidal steps across vok's few-ns edge ring. After a 1 us VDDIO ramp
* they read 6.2 V of gate stress on P1's gate driver of nw_c where gear
* reads 5.5 V.
option method=gear

* CASES
* VCORE up throughout. Pins are three digits for PAD, IN_A and IN_B, 0 at
* 0 V, 1 at the case's level and 2 open. Each pin reaches its level in 10 us
* before VDDIO moves.
* 1 to 5  VDDIO ramps from 0 V to the corner value and back, code 00
* 6       VDDIO falls from 3.0 V in 10 ms with throw A closed, code 01
* 7       VDDIO drops from 5.5 V to 4.5 V in 100 ns and is held, code 01
* Cases 1 to 4 hold PAD or IN_A at VDDIO - 0.2 V over ramps of 1 us and
* 10 ms, case 5 holds IN_A at 5.3 V over ramps of 10 ms.
alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
alter rvio_sw r = 1
set vddio_held = 1
let vtop = $vio_corner - 0.2
set vtop = "$&vtop"
set worst_open = 0
set open_ramps = 0
set ramps_10m = 2
if abs($vtop - 5.3) lt 1e-6
  set ramps_10m = 1
  echo "VDDIO - 0.2 V is 5.3 V at this corner, so case 5 is case 4 and is left out"
end
foreach case 1 2 3 4 5 6 7
  if ($case eq 5) and ($ramps_10m eq 1)
    continue
  end
  set pins = 100
  set level = $vtop
  set ramp = 1u
  if ($case eq 2) or ($case ge 4)
    set pins = 010
  end
  if $case eq 5
    set level = 5.3
  end
  if ($case ge 3) and ($case le 5)
    set ramp = 10m
  end
  if $case eq 6
    set pins = 210
    set level = 2.8
  end
  if $case eq 7
    set pins = 210
    set level = 5.3
  end
  set level_text = "$level V"
.include $ROOT/benches/pdown_pins.inc
  alter @vlevel[pwl] = [ 0 0 10u $level ]
  alter @vk0[pwl] = [ 0 0 1 0 ]

  * Stimulus
  * Steps of at most 2 us in the 10 ms ramps and the fall. Where vok falls
  * the wells and the keeper's supply move by volts within one 20 us step,
  * and such a step once left the keeper's supply at 6.8 V, above every
  * well that feeds it. It read 3.6 V with the same circuit and smaller
  * steps.
  if $case le 5
    set hold = 20u
    set step = 50n
    set tmax = 50n
    if $ramp eq 10m
      set hold = 200u
      set step = 20u
      set tmax = 2u
    end
    let t1 = 20u + $ramp
    let t2 = t1 + $hold
    let t3 = t2 + $ramp
    let t4 = t3 + $hold
    set t1 = "$&t1"
    set t2 = "$&t2"
    set t3 = "$&t3"
    set stop = "$&t4"
    alter @vvddio[pwl] = [ 0 0 20u 0 $t1 $vio_corner $t2 $vio_corner $t3 0 ]
    set case_text = "$case_text, VDDIO ramps of $ramp"
  end
  if $case eq 6
    alter @vvddio[pwl] = [ 0 0 10u 3.0 100u 3.0 10.1m 0 ]
    alter @vk0[pwl] = [ 0 0 5u $vdd_corner ]
    set step = 10u
    set stop = 10.2m
    set tmax = 2u
    set case_text = "$case_text, VDDIO falling from 3.0 V in 10 ms, code 01"
  end
  if $case eq 7
    alter @vvddio[pwl] = [ 0 0 10u 5.5 100u 5.5 100.1u 4.5 ]
    alter @vk0[pwl] = [ 0 0 5u $vdd_corner ]
    set step = 50n
    set stop = 300u
    set tmax = 50n
    set case_text = "$case_text, VDDIO from 5.5 V to 4.5 V in 100 ns at 100 us, code 01"
  end

  * Solver
  * With gmin at 1e-11 the brown-out stopped with a timestep too small
  * within 1.5 us of the drop at tt, ss_cold_3v0, ss_cold_5v5 and
  * ff_cold_5v5, with steps of 50 or 5 ns alike. It runs to its end with
  * gmin at 1e-12.
  if $case eq 7
    option gmin=1e-12
  end
.include $ROOT/benches/pdown_tran.inc
  option gmin=1e-11

  if $ran eq 1
    let vio = v(vddio)
    let vok_high = (v(xpath.vok) gt vio / 2) and (v(xpath.vok) gt 0.5)
    set masks

    * Masks
    * A pad above a valid VDDIO conducts through its up-diode to VDDIO, as
    * in continuity, and is left out of the switch count and the gate
    * figure. An input above VDDIO counts everywhere.
    let gate_mask = 1
    let switch_mask = 1
    if $case le 5
      if vecmax(vok_high) lt 1
        echo "error: $case_text, vok never rose"
        let count = $failures + 1
        set failures = "$&count"
      end
      if ($pins eq 100)
        let over = vok_high and (v(pad) gt vio)
        let gate_mask = 1 - over
        let switch_mask = gate_mask
        let over_int = integ(over)
        let over_us = over_int[length(over_int) - 1] * 1e6
        echo "  $case_text: pad above a valid VDDIO for $&over_us us, left out"
      end
    end

    * Throw A closed
    * Switches count from 1 us after vok falls until it rises again, when
    * code 01 closes throw A by design.
    if $case ge 6
      let vok_fall = vecmax(time * vok_high)
      let vok_back = vecmax(time)
      if $case eq 7
        let vok_fall = vecmin(time + 1 * (vok_high or (time lt 100u)))
        let back = vok_high and (time gt vok_fall)
        let vok_back = min(vecmin(time + 1 * (1 - back)), vecmax(time))
      end
      let switch_mask = (time ge vok_fall + 1u) and (time le vok_back)
      let closed_n = (v(xpath.gn_a) - min(v(in_a), v(xpath.mid_a))) gt $vtn
      let closed_p = (max(v(in_a), v(xpath.mid_a)) - v(xpath.gp_a)) gt $vtp
      let closed = (closed_n or closed_p) * (time lt vok_fall)
      let fall_vio = vecmin(vio + 100 * ((time lt vok_fall - 1u) or (time gt vok_fall)))
      let in_b_ua = abs(i(vam_b)) * 1e6
      let in_b_end = in_b_ua[length(in_b_ua) - 1]
      if vok_back lt vecmax(time)
        echo "  $case_text: vok falls at $&vok_fall s with VDDIO at $&fall_vio V and is back at $&vok_back s, IN_B $&in_b_end uA at the end"
      end
      if (vok_fall lt vecmax(time)) and (vok_back ge vecmax(time))
        echo "  $case_text: vok falls at $&vok_fall s with VDDIO at $&fall_vio V and stays low, IN_B $&in_b_end uA at the end"
      end
      if vok_fall ge vecmax(time)
        echo "  $case_text: vok stays high, IN_B $&in_b_end uA at the end"
      end
      if (vecmax(vok_high) lt 1) or (vecmax(closed) lt 1)
        echo "error: $case_text, vok never rose or throw A never closed"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
.include $ROOT/benches/pdown_read.inc
    unset masks

    * Open throws on the 10 ms ramps
    * Both throws are open in code 00, so both inputs count from the start
    * of the ramp up to the end of the last hold, with an input held high.
    * With the pad held high instead, the pad stands above a valid VDDIO for
    * milliseconds on the way down, which is out of scope; when vok falls it
    * is released from the up-diode and jumps, and the coupled charge of COM
    * leaves through the inputs for tens of ns. That case is printed here and
    * kept out of the figure.
    if $ramp eq 10m
      if $case le 5
        let open_ua = max(abs(i(vam_a)), abs(i(vam_b))) * 1e6 * (time ge 20u)
        let open_now = vecmax(open_ua)
        let open_at = vecmax(time * (open_ua ge open_now))
        if $pins eq 100
          echo "  $case_text: inputs up to $&open_now uA at $&open_at s, pad above a valid VDDIO, not in the figure"
        else
          echo "  $case_text: inputs up to $&open_now uA at $&open_at s"
          let worst = max($worst_open, open_now)
          set worst_open = "$&worst"
          let count = $open_ramps + 1
          set open_ramps = "$&count"
        end
      end
    end
  end
end

* FIGURES
set complete = 0
let cases = 5 + $ramps_10m
if ($failures eq 0) and ($transients eq cases)
  set complete = 1
end
if ($complete eq 1) and ($open_ramps eq $ramps_10m)
  echo "open_input_ua = $worst_open"
else
  echo "error: $open_ramps of $ramps_10m ramps of 10 ms read, no open-throw current printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
