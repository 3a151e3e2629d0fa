Joitap power-down currents, switch states and gate stress with VDDIO absent, open or ramping

.include ../cells/joitap.spice

* SUPPLIES
* VDDIO is held through rvio_sw = 1 ohm, or left open with rvio_sw at
* 1 Gohm so that the 1 Mohm load alone holds it. Every source of a
* transient starts at 0 V, so that its initial operating point is the
* trivial one and no transient depends on the analyses before it.
vvddio vio_src 0 dc 0 pwl(0 0 1 0)
rvio_sw vio_src vddio 1
rvio_load vddio 0 1meg
vvcore vcore 0 dc {vdd} pwl(0 0 5u {vdd})

* CORNER VALUES FOR THE CONTROL SECTION
vcorner_vdd corner_vdd 0 {vdd}
vcorner_vddio corner_vddio 0 {vddio}

* CODE
vk0 k0_src 0 dc 0 pwl(0 0 1 0)
rk0 k0_src k0 100
vk1 k1_src 0 0
rk1 k1_src k1 100

* PIN SOURCES
* Each source is the level times its gain (0 or 1) through rsrc, 1 kohm, or
* 1 Gohm for an open pin. Every pin carries 10 pF of board capacitance (the
* pad also 10 Mohm) ahead of its ammeter, so that the ammeter reads the
* chip's own current. Without that capacitance an open input stops ngspice's
* transients with a timestep too small.
vlevel level 0 dc 0 pwl(0 0 10u 5.5)
esrc_p src_p 0 level 0 1
rsrc_p src_p pad_ext 1k
cpad pad_ext 0 10p
rpad pad_ext 0 10meg
vam_p pad_ext pad 0
esrc_a src_a 0 level 0 1
rsrc_a src_a ext_a 1k
cin_a ext_a 0 10p
vam_a ext_a in_a 0
esrc_b src_b 0 level 0 1
rsrc_b src_b ext_b 1k
cin_b ext_b 0 10p
vam_b ext_b in_b 0

* DEVICE UNDER TEST
xpath k0 k1 vddio vcore 0 pad in_a in_b joitap_analog

* CONVERGENCE AID
* A pfet gate line whose well is low floats with every device on it off,
* and operating points then fail at random levels. 1 Tohm to VSS on each
* settles them; it draws at most 5.5 pA and pulls towards on, never in the
* keeper's favour.
rfloat_gp_a xpath.gp_a 0 1e12
rfloat_gp_b xpath.gp_b 0 1e12
rfloat_gp2_a xpath.gp2_a 0 1e12
rfloat_gp2_b xpath.gp2_b 0 1e12

* THRESHOLD DEVICES
* One finger of each series switch, nfet 7/0.7 and pfet 5/0.5, at
* |Vds| = 0.1 V. The threshold is the gate voltage at 100 nA x W/L = 1 uA,
* read from a dc sweep of the gate.
vtgate tgate 0 dc 0 pwl(0 0 30u 3)
vtdn tdn 0 0.1
xtn tdn tgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
etgatep tgatep 0 tgate 0 -1
vtdp tdp 0 -0.1
xtp tdp tgatep 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1

* SOLVER
* With VDDIO absent, whole stacks of the logic float at nanoamps, and
* Newton steps jitter there until ngspice stops with a timestep too small.
* A 1 nA current tolerance (1 % of the tightest limit), reltol 1e-3 and
* gmin 1e-11 (under 0.1 nA a junction at 5.5 V) let every transient finish,
* and vntol 0.1 mV keeps nodes at nanovolts from setting the timestep.
* Tighter settings (0.1 nA, 1 uV, gmin 1e-12) stalled the input sweeps at
* ff_hot_5v5 in steps of a few ns. The pad is swept with both inputs at
* 0 V: with both open the sweep stopped near 5.1 V at the cold corners;
* the pad held at 5.5 V with both inputs open runs as a held case.
* Transients start from 0 V everywhere (uic), which is exact since every
* source starts there.
option abstol=1e-9 reltol=1e-3 vntol=1e-4 gmin=1e-11

* SAVED VECTORS
set gate_list
.include $ROOT/benches/gate_stress.inc
unset gate_list
save v(level) v(pad) v(in_a) v(in_b) v(vddio) v(vcore) v(tgate) v(corner_vdd) v(corner_vddio)
save i(vam_p) i(vam_a) i(vam_b) i(vvddio) i(vvcore) i(vtdn) i(vtdp)
save v(xpath.vok) v(xpath.com) v(xpath.mid_a) v(xpath.mid_b) v(xpath.gn_a) v(xpath.gn_b)
save v(xpath.gp_a) v(xpath.gp_b) v(xpath.gp2_a) v(xpath.gp2_b)

* THRESHOLDS
* A dc sweep of the threshold devices' gate, with every other source at
* 0 V, so that no transient of the unpowered circuit is needed here.
dc vtgate 0 3 0.005
let vdd_corner = v(corner_vdd)[0]
let vio_corner = v(corner_vddio)[0]
let vtop = vio_corner - 0.2
set vdd_corner = "$&vdd_corner"
set vio_corner = "$&vio_corner"
set vtop = "$&vtop"
let log_n = ln(abs(i(vtdn)) + 1e-18)
let log_p = ln(abs(i(vtdp)) + 1e-18)
let vtn = -1
let vtp = -1
meas dc vtn find v(tgate) when log_n=-13.8155
meas dc vtp find v(tgate) when log_p=-13.8155
set vtn = "$&vtn"
set vtp = "$&vtp"
set threshold_ok = 1
if (vtn lt 0.2) or (vtp lt 0.2)
  set threshold_ok = 0
  echo "error: threshold ramp failed"
end
echo "switch thresholds at 1 uA: nfet $vtn V, pfet $vtp V"

* RUNNING RESULTS
set failures = 0
set ramp_failures = 0
set transients = 0
set ramp_transients = 0
set worst_pad = 0
set worst_in = 0
set worst_vddio = 0
set worst_vcore = 0
set open_vddio = 0
set worst_gate = -1e3
set worst_gate_device = none
set worst_gate_case = none
foreach name n1_a n2_a p1_a p2_a n1_b n2_b p1_b p2_b
  set sw_$name = 0
end

* CASES
* States 1 to 4: VDDIO held at 0 V or open, VCORE at 0 V or its corner value.
* State 5: VDDIO ramps with VCORE up and code 00, then VDDIO falls from 3.0 V
* with throw A closed.
* A case is four digits: the kind, then PAD, IN_A and IN_B, each 0 for its
* source at 0 V, 1 for its source at the level and 2 for open. Kinds:
* 1 the level swept from 0 to 5.5 V; 2 held at 5.5 V, operating point then a
* transient; 3 and 4 a VDDIO ramp of 1 us and 10 ms with the level at
* VDDIO - 0.2 V; 5 the VDDIO fall with IN_A at 2.8 V.
* Sweeps are 2 ms ramps in a transient, not dc sweeps: a failed dc point
* silently takes a transient one, and this circuit fails dc points at random
* levels. At 2.75 V/ms the pin capacitance adds about 5 nA.
set static_cases = ( 1100 1212 1221 1111 2122 2102 2120 2012 2210 2021 2201 2111 )
set ramp_cases = ( 3100 3010 4100 4010 5210 )
foreach state 1 2 3 4 5
  alter rvio_sw r = 1
  set vio_text = "VDDIO held at 0 V"
  if ($state eq 3) or ($state eq 4)
    alter rvio_sw r = 1e9
    set vio_text = "VDDIO open"
  end
  alter vvcore dc = $vdd_corner
  alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
  set vcore_text = "VCORE $vdd_corner V"
  if ($state eq 1) or ($state eq 3)
    alter vvcore dc = 0
    alter @vvcore[pwl] = [ 0 0 1 0 ]
    set vcore_text = "VCORE 0 V"
  end
  set cases = ( $static_cases )
  if $state eq 5
    set vio_text = "VDDIO ramped"
    set cases = ( $ramp_cases )
  end
  echo
  echo "$vio_text, $vcore_text"
  alter @vvddio[pwl] = [ 0 0 1 0 ]

  foreach case $cases
    let digits = $case
    let kind = floor(digits / 1000)
    set kind = "$&kind"

    * Pins
    set case_text = ""
    foreach pin p a b
      strcmp is_pad $pin p
      strcmp is_a $pin a
      if $is_pad eq 0
        let code = floor(digits / 100) - 10 * kind
        set pin_name = PAD
      end
      if $is_a eq 0
        let code = floor(digits / 10) - 10 * floor(digits / 100)
        set pin_name = IN_A
      end
      if ($is_pad ne 0) and ($is_a ne 0)
        let code = digits - 10 * floor(digits / 10)
        set pin_name = IN_B
      end
      set code = "$&code"
      if $code eq 2
        alter rsrc_$pin r = 1e9
        alter esrc_$pin gain = 0
        set level_text = open
      else
        alter rsrc_$pin r = 1k
        alter esrc_$pin gain = $code
        set level_text = "0 V"
        if $code eq 1
          set level_text = "5.5 V"
          if $kind eq 1
            set level_text = swept
          end
          if ($kind eq 3) or ($kind eq 4)
            set level_text = "$vtop V"
          end
          if $kind eq 5
            set level_text = "2.8 V"
          end
        end
      end
      set case_text = "$case_text $pin_name $level_text"
    end
    if (floor(digits / 100) - 10 * kind) eq 1
      set held_pin = pad
      set held_ammeter = vam_p
    else
      set held_pin = in_a
      set held_ammeter = vam_a
    end

    * Stimulus
    alter @vk0[pwl] = [ 0 0 1 0 ]
    set ramp_time = 10u
    set step = 0.5u
    set stop = 50u
    if $kind eq 2
      set stop = 80u
    end
    if $kind eq 1
      set ramp_time = 2m
      set step = 40u
      set stop = 2.1m
    end
    if ($kind eq 3) or ($kind eq 4)
      set ramp = 1u
      set hold = 20u
      set step = 50n
      if $kind eq 4
        set ramp = 10m
        set hold = 200u
        set step = 20u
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
    if $kind eq 5
      alter @vvddio[pwl] = [ 0 0 10u 3.0 100u 3.0 10.1m 0 ]
      alter @vk0[pwl] = [ 0 0 5u $vdd_corner ]
      set step = 10u
      set stop = 10.2m
      set case_text = "$case_text, VDDIO falling from 3.0 V in 10 ms, code 01"
    end
    * Steps of at most 2 us in the 10 ms ramps and the fall: where vok
    * falls, the wells and the keeper's supply move by volts within one
    * 20 us step, and such a step once left the keeper's supply at 6.8 V,
    * above every well that feeds it (a solver artefact: it read 3.6 V with
    * the same circuit and smaller steps). Elsewhere the output step bounds
    * the step.
    set tmax = $step
    if $kind ge 4
      set tmax = 2u
    end

    set op_ok = 0
    foreach analysis 1 2
      set usable = 1
      if ($analysis eq 1) and ($kind ne 2)
        set usable = 0
      end

      * Analysis
      * The operating point's level source falls back to -1 V, so a point
      * that silently became a transient one shows.
      if $usable eq 1
        destroy all
        set ok = 1
        if $analysis eq 1
          set analysis_text = "operating point"
          alter @vlevel[pwl] = [ 0 -1 1 -1 ]
          alter vlevel dc = 5.5
          op
          strcmp no_plot $curplot const
          if $no_plot eq 0
            set ok = 0
          else
            if abs(v(level) - 5.5) gt 1e-6
              set ok = 0
            end
          end
          if $ok eq 0
            echo "  $case_text: the operating point did not converge; the transient stands for it"
            set usable = 0
          end
        else
          set analysis_text = transient
          set level = 5.5
          if ($kind eq 3) or ($kind eq 4)
            set level = $vtop
          end
          if $kind eq 5
            set level = 2.8
          end
          alter @vlevel[pwl] = [ 0 0 $ramp_time $level ]
          * A held level arrives as a node that goes live does, approaching
          * 5.5 V with a 5 us time constant. A linear 10 us ramp that stops
          * dead left the gate lines and wells settling after it, and their
          * coupling lifted IN_A 0.6 mV above its 5.5 V source (ss_cold_5v5);
          * every device that faces a pin with its gate at VSS or VDDIO then
          * stands at the pin's voltage, and that is the figure read.
          if $kind eq 2
            alter @vlevel[pwl] = [ 0 0 2u 1.98 4u 3.25 6u 4.06 8u 4.58 10u 4.91 14u 5.27 18u 5.42 24u 5.48 30u 5.497 36u 5.5 ]
          end
          destroy all
          tran $step $stop 0 $tmax uic
          set done = 0
          strcmp no_plot $curplot const
          if $no_plot ne 0
            if time[length(time) - 1] gt $stop * 0.999
              set done = 1
            end
          end
          if $done eq 0
            echo "error: $case_text, the transient did not complete"
            set usable = 0
            if $state eq 5
              let count = $ramp_failures + 1
              set ramp_failures = "$&count"
            else
              let count = $failures + 1
              set failures = "$&count"
            end
          end
        end
      end

      if $usable eq 1
        * Masks
        * In the ramps, the time while vok is high and the held pin is above
        * VDDIO is over-voltage, which is not asked for, and is left out of
        * the switch count and the gate figure. In the fall, switches count
        * from 1 us after vok falls.
        let vio = v(vddio)
        let vok_high = (v(xpath.vok) gt vio / 2) and (v(xpath.vok) gt 0.5)
        let gate_mask = 1
        let switch_mask = 1
        if ($kind eq 3) or ($kind eq 4)
          let pin_v = v($held_pin)
          let pin_ua = abs(i($held_ammeter)) * 1e6
          let over = vok_high and (pin_v gt vio)
          let gate_mask = 1 - over
          let switch_mask = gate_mask
          let over_int = integ(over)
          let over_us = over_int[length(over_int) - 1] * 1e6
          let peak_ua = vecmax(pin_ua)
          let peak_low_ua = vecmax(pin_ua * (1 - vok_high))
          echo "  $case_text: $held_pin peak $&peak_ua uA, $&peak_low_ua uA while vok is low; over-voltage for $&over_us us, left out"
          if vecmax(vok_high) lt 1
            echo "error: $case_text, vok never rose"
            let count = $ramp_failures + 1
            set ramp_failures = "$&count"
          end
        end
        if $kind eq 5
          let vok_fall = vecmax(time * vok_high)
          let switch_mask = time ge vok_fall + 1u
          let closed_n = (v(xpath.gn_a) - min(v(in_a), v(xpath.mid_a))) gt $vtn
          let closed_p = (max(v(in_a), v(xpath.mid_a)) - v(xpath.gp_a)) gt $vtp
          let closed = (closed_n or closed_p) * (time lt vok_fall)
          let fall_vio = vecmax(vio * (time ge vok_fall - 1u) * (time le vok_fall))
          let in_ua = abs(i(vam_a)) * 1e6
          let peak_low_ua = vecmax(in_ua * switch_mask)
          echo "  $case_text: vok falls at $&vok_fall s, VDDIO $&fall_vio V; IN_A peak $&peak_low_ua uA after it"
          if (vecmax(vok_high) lt 1) or (vecmax(closed) lt 1)
            echo "error: $case_text, vok never rose or throw A never closed"
            let count = $ramp_failures + 1
            set ramp_failures = "$&count"
          end
        end

        * Gate to channel, every MOSFET
.include $ROOT/benches/gate_stress.inc
        if gate_stress_v gt $worst_gate
          set worst_gate = "$&gate_stress_v"
          set worst_gate_device = $gate_stress_device
          set worst_gate_case = "$case_text, $analysis_text, $vio_text, $vcore_text"
        end

        if ($analysis eq 2) and ($state le 4)
          let count = $transients + 1
          set transients = "$&count"
        end
        if ($analysis eq 2) and ($state eq 5)
          let count = $ramp_transients + 1
          set ramp_transients = "$&count"
        end

        * Series switches
        let case_switches = 0
        foreach side a b
          let gn = v(xpath.gn_$side)
          let mid = v(xpath.mid_$side)
          let com = v(xpath.com)
          let pin = v(in_$side)
          let vgs_n1 = vecmax((gn - min(pin, mid)) * switch_mask)
          let vgs_n2 = vecmax((gn - min(com, mid)) * switch_mask)
          let vgs_p1 = vecmax((max(pin, mid) - v(xpath.gp_$side)) * switch_mask)
          let vgs_p2 = vecmax((max(com, mid) - v(xpath.gp2_$side)) * switch_mask)
          if vgs_n1 gt $vtn
            set sw_n1_$side = 1
            let case_switches = case_switches + 1
          end
          if vgs_n2 gt $vtn
            set sw_n2_$side = 1
            let case_switches = case_switches + 1
          end
          if vgs_p1 gt $vtp
            set sw_p1_$side = 1
            let case_switches = case_switches + 1
          end
          if vgs_p2 gt $vtp
            set sw_p2_$side = 1
            let case_switches = case_switches + 1
          end
        end

        * Currents
        * Settled: the largest over a sweep once VCORE is up, the end of a hold.
        if $kind le 2
          let pad_ua = abs(i(vam_p)) * 1e6
          let in_ua = max(abs(i(vam_a)), abs(i(vam_b))) * 1e6
          let vddio_ua = abs(i(vvddio)) * 1e6
          let vcore_ua = abs(i(vvcore)) * 1e6
          let vddio_v = v(vddio)
          let last = length(vio) - 1
          if $analysis eq 1
            let pad_now = vecmax(pad_ua)
            let in_now = vecmax(in_ua)
            let vddio_now = vecmax(vddio_ua)
            let vcore_now = vecmax(vcore_ua)
          end
          if $kind eq 1
            let swept = time ge 20u
            let pad_now = vecmax(pad_ua * swept)
            let in_now = vecmax(in_ua * swept)
            let vddio_now = vecmax(vddio_ua * swept)
            let vcore_now = vecmax(vcore_ua * swept)
          end
          if ($kind eq 2) and ($analysis eq 2)
            let pad_now = pad_ua[last]
            let in_now = in_ua[last]
            let vddio_now = vddio_ua[last]
            let vcore_now = vcore_ua[last]
          end
          let vddio_v_now = vecmax(vddio_v)
          echo "  $case_text, $analysis_text: PAD $&pad_now uA, inputs $&in_now uA, VDDIO $&vddio_now uA and up to $&vddio_v_now V, VCORE $&vcore_now uA, $&case_switches switches on, gate $&gate_stress_v V"
          if ($kind eq 2) and ($analysis eq 2)
            let late = time ge 70u
            let pad_late = vecmax(pad_ua * late)
            let in_late = vecmax(in_ua * late)
            if (pad_late gt 1.1 * pad_now + 1e-3) or (in_late gt 1.1 * in_now + 1e-3)
              echo "  note: still settling over the last 10 us, PAD from $&pad_late uA, inputs from $&in_late uA"
            end
          end

          * Operating point against its transient
          if $analysis eq 1
            set op_pad = "$&pad_now"
            set op_in = "$&in_now"
            set op_vddio = "$&vddio_now"
            set op_vcore = "$&vcore_now"
            set op_ok = 1
          end
          if ($kind eq 2) and ($analysis eq 2) and ($op_ok eq 1)
            let differs = abs($op_pad - pad_now) gt 0.1 * pad_now + 1e-3
            let differs = differs or (abs($op_in - in_now) gt 0.1 * in_now + 1e-3)
            let differs = differs or (abs($op_vddio - vddio_now) gt 0.1 * vddio_now + 1e-3)
            let differs = differs or (abs($op_vcore - vcore_now) gt 0.1 * vcore_now + 1e-3)
            if differs
              echo "  the operating point differs from the transient (PAD $op_pad, inputs $op_in, VDDIO $op_vddio, VCORE $op_vcore uA); the transient stands"
            end
          end
          * Running worst, from the transients
          if $analysis eq 2
            let worst = max($worst_pad, pad_now)
            set worst_pad = "$&worst"
            let worst = max($worst_in, in_now)
            set worst_in = "$&worst"
            if $state le 2
              let worst = max($worst_vddio, vddio_now)
              set worst_vddio = "$&worst"
            else
              let worst = max($open_vddio, vddio_v_now)
              set open_vddio = "$&worst"
            end
            if $state eq 2
              let worst = max($worst_vcore, vcore_now)
              set worst_vcore = "$&worst"
            end
          end
        else
          echo "  $case_text: $&case_switches switches on, gate $&gate_stress_v V at $gate_stress_device"
        end
      end
    end
  end
end

* FIGURES
echo
echo "open VDDIO rises to $open_vddio V at most"
echo "largest gate-to-channel voltage $worst_gate V at $worst_gate_device, $worst_gate_case"
let switches = $sw_n1_a + $sw_n2_a + $sw_p1_a + $sw_p2_a + $sw_n1_b + $sw_n2_b + $sw_p1_b + $sw_p2_b
echo "switches on: throw A TG1 n $sw_n1_a p $sw_p1_a, TG2 n $sw_n2_a p $sw_p2_a; throw B TG1 n $sw_n1_b p $sw_p1_b, TG2 n $sw_n2_b p $sw_p2_b"
* The currents need all 48 held and swept transients, the gate figure and
* the switch count the 5 ramps too.
let static_ok = ($failures eq 0) and ($transients eq 48)
let ramps_ok = ($ramp_failures eq 0) and ($ramp_transients eq 5)
if static_ok
  echo "pdown_pad_ua = $worst_pad"
  echo "pdown_input_ua = $worst_in"
  echo "pdown_vddio_ua = $worst_vddio"
  echo "pdown_vcore_ua = $worst_vcore"
else
  echo "error: $transients of 48 held and swept transients ran, no current printed"
end
if static_ok and ramps_ok
  echo "pdown_gate_v = $worst_gate"
else
  echo "error: $ramp_transients of 5 ramps ran, no gate figure printed"
end
if static_ok and ramps_ok and ($threshold_ok eq 1)
  echo "pdown_switches_on = $&switches"
else
  echo "error: no switch count, a transient or the threshold ramp failed"
end
.endc

.end
