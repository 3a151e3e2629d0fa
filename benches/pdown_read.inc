* Reading of the analysis just run. Gate stress and series switches always,
* and the pins' and supplies' currents where window is set, as the time
* from which a sweep's largest current is taken or -1 for the end of a
* hold. gate_mask and switch_mask are 1 unless masks is set. An operating
* point (op_point set) is read and shown but kept out of the running
* currents. With vddio_fed set, VDDIO is up and only the current that the
* chip feeds into it counts, not the detector's own draw nor the 1 Mohm
* load's; with pad_valid
* set, vok is high and the pad, which then conducts through its up-diode
* as in continuity, is left out of the pad and VDDIO figures.
if $?masks eq 0
  let gate_mask = 1
  let switch_mask = 1
end

* GATE TO CHANNEL
.include $ROOT/benches/gate_stress.inc
if gate_stress_v gt $worst_gate
  set worst_gate = "$&gate_stress_v"
  set worst_gate_device = $gate_stress_device
  set worst_gate_case = "$case_text"
end

* SERIES SWITCHES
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

* CURRENTS
if $?window
  let pad_ua = abs(i(vam_p)) * 1e6
  let in_ua = max(abs(i(vam_a)), abs(i(vam_b))) * 1e6
  let vddio_ua = abs(i(vvddio)) * 1e6
  if $?vddio_fed
    let vddio_ua = (i(vvddio) + v(vddio) / 1e6) * 1e6
  end
  let vcore_ua = abs(i(vvcore)) * 1e6
  let vddio_v = v(vddio)
  let last = length(vddio_v) - 1
  if $?op_point
    let taken = 1
  else
    if $window lt 0
      let taken = time ge time[last]
    else
      let taken = time ge $window
    end
  end
  let pad_now = vecmax(pad_ua * taken)
  let in_now = vecmax(in_ua * taken)
  let vddio_now = vecmax(vddio_ua * taken)
  let vcore_now = vecmax(vcore_ua * taken)
  let vddio_v_now = vecmax(vddio_v)
  echo "  $case_text: PAD $&pad_now uA, inputs $&in_now uA, VDDIO $&vddio_now uA and up to $&vddio_v_now V, VCORE $&vcore_now uA, $&case_switches switches on, gate $&gate_stress_v V"
  if $?pad_valid
    let pad_now = 0
    let vddio_now = 0
    echo "  $case_text: vok is high, so the pad and VDDIO currents are left out of the figures"
  end
  let vddio_now = max(vddio_now, 0)

  * Running worst
  if $?op_point eq 0
    let worst = max($worst_pad, pad_now)
    set worst_pad = "$&worst"
    let worst = max($worst_in, in_now)
    set worst_in = "$&worst"
    let worst = max($worst_vcore, vcore_now)
    set worst_vcore = "$&worst"
    if $vddio_held eq 1
      let worst = max($worst_vddio, vddio_now)
      set worst_vddio = "$&worst"
    else
      let worst = max($open_vddio, vddio_v_now)
      set open_vddio = "$&worst"
    end
    if $window lt 0
      let late = time ge time[last] - 10u
      let pad_late = vecmax(pad_ua * late)
      let in_late = vecmax(in_ua * late)
      if (pad_late gt 1.1 * pad_now + 1e-3) or (in_late gt 1.1 * in_now + 1e-3)
        echo "  note: still settling over the last 10 us, PAD from $&pad_late uA, inputs from $&in_late uA"
      end
    end
  end
else
  echo "  $case_text: $&case_switches switches on, gate $&gate_stress_v V at $gate_stress_device"
end
