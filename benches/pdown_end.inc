* Gate and switch figures of a power-down deck, printed only when complete is
* 1 (the deck's own transients all ran) and the thresholds were read.
echo
echo "largest gate-to-channel voltage $worst_gate V at $worst_gate_device, $worst_gate_case"
let switches = $sw_n1_a + $sw_n2_a + $sw_p1_a + $sw_p2_a + $sw_n1_b + $sw_n2_b + $sw_p1_b + $sw_p2_b
echo "switches on: throw A TG1 n $sw_n1_a p $sw_p1_a, TG2 n $sw_n2_a p $sw_p2_a; throw B TG1 n $sw_n1_b p $sw_p1_b, TG2 n $sw_n2_b p $sw_p2_b"
if $complete eq 1
  echo "gate_v = $worst_gate"
else
  echo "error: no gate figure, a transient failed or did not run"
end
if ($complete eq 1) and ($threshold_ok eq 1)
  echo "switches_on = $&switches"
else
  echo "error: no switch count, a transient or the threshold ramp failed"
end
